# Slew spread, calibrated and uncompensated

The 3.3 V edges at every locked corner, once calibrated (top33) and once with the
legs held at the typical codes N 10 and P 4 whatever the
detectors find (hold33). Schematic with wire estimates, made by `make spread` (2026-12-25).

| corner | calibrated codes N/P | calibrated rise | calibrated fall | held rise | held fall |
|---|---|---|---|---|---|
| tt | 10/4 | 1.17-1.2 | 1.34-1.34 | 1.17-1.2 | 1.34-1.34 |
| ss_hot | 15/8 | 1.07-1.09 | 0.959-0.962 | 0.84-0.858 | 0.797-0.803 |
| ss_cold | 15/14 | 0.992-1.03 | 1.24-1.25 | 0.569-0.587 | 0.856-1.04 |
| ff_cold | 3/1 | 1.26-1.28 | 1.4-1.4 | 1.66-1.68 | 2.01-2.01 |
| ff_hot | 7/0 | 1.31-1.33 | 1.37-1.38 | 1.85-1.87 | 1.57-1.57 |

Calibrated: 0.959 to 1.4 V/ns, a spread of 1.46.
Uncompensated: 0.569 to 2.01 V/ns, a spread of 3.53.
