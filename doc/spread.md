# Slew spread, calibrated and uncompensated

The 3.3 V edges at every locked corner, once calibrated (top33) and once with the
legs held at the typical codes N 10 and P 4 whatever the
detectors find (hold33). Schematic with wire estimates, made by `make spread` (2026-12-23).

| corner | calibrated codes N/P | calibrated rise | calibrated fall | held rise | held fall |
|---|---|---|---|---|---|
| tt | 10/4 | 1.15-1.2 | 1.34-1.34 | 1.15-1.2 | 1.34-1.34 |
| ss_hot | 15/11 | 1.23-1.25 | 0.96-0.963 | 0.84-0.854 | 0.798-0.803 |
| ss_cold | 14/15 | 1.02-1.07 | 1.2-1.21 | 0.56-0.583 | 0.988-1.05 |
| ff_cold | 3/1 | 1.24-1.29 | 1.4-1.4 | 1.63-1.69 | 2.01-2.01 |
| ff_hot | 7/0 | 1.3-1.34 | 1.37-1.38 | 1.83-1.89 | 1.57-1.58 |

Calibrated: 0.96 to 1.4 V/ns, a spread of 1.46.
Uncompensated: 0.56 to 2.01 V/ns, a spread of 3.59.
