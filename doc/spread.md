# Slew spread, calibrated and uncompensated

The 3.3 V edges at every locked corner, once calibrated (top33) and once with the
legs held at the typical codes N 9 and P 4 whatever the
detectors find (hold33). Schematic with wire estimates, made by `make spread` (2026-12-23).

| corner | calibrated codes N/P | calibrated rise | calibrated fall | held rise | held fall |
|---|---|---|---|---|---|
| tt | 9/4 | 1.15-1.2 | 1.29-1.3 | 1.15-1.2 | 1.29-1.3 |
| ss_hot | 15/11 | 1.21-1.25 | 0.997-1 | 0.831-0.86 | 0.789-0.798 |
| ss_cold | 13/15 | 0.999-1.07 | 1.2-1.21 | 0.528-0.583 | 0.928-1.04 |
| ff_cold | 2/1 | 1.25-1.29 | 1.37-1.38 | 1.63-1.69 | 1.99-2 |
| ff_hot | 6/0 | 1.3-1.34 | 1.17-1.17 | 1.82-1.88 | 1.37-1.38 |

Calibrated: 0.997 to 1.38 V/ns, a spread of 1.38.
Uncompensated: 0.528 to 2 V/ns, a spread of 3.78.
