# Long records through the pad model

PRBS-7 at 200 Mb/s, 1016 bits a corner into 5 ohm and 10 pF, 3.3 V mode, at the codes the whole
circuit calibrates to at each corner. The model's parameters come from the model bench at the same
corner (output stage extracted); the first 20 bits are not judged. Written by
`python3 -m pislew.records` (make records) on 2026-12-25.

| corner | N code | P code | bits | bit errors | eye height (V) | eye width (ps) | isolated-bit duty (%) | rise (V/ns) | fall (V/ns) | slew spread |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 4 | 1016 | 0 | 3.28 | 4999 | 50.0-50.0 | 1.17-1.17 | 1.33-1.33 | 1.14 |
| ss_hot | 15 | 8 | 1016 | 0 | 2.92 | 4788 | 52.1-52.1 | 1.04-1.04 | 0.96-0.96 | 1.08 |
| ss_cold | 15 | 14 | 1016 | 0 | 2.97 | 4941 | 49.4-49.4 | 0.95-0.95 | 1.22-1.22 | 1.28 |
| ff_cold | 3 | 1 | 1016 | 0 | 3.61 | 4843 | 51.6-51.6 | 1.33-1.33 | 1.40-1.40 | 1.05 |
| ff_hot | 7 | 0 | 1016 | 0 | 3.57 | 4937 | 50.6-50.6 | 1.31-1.31 | 1.35-1.35 | 1.03 |

Over the five corners the edges span 0.95-1.40 V/ns, a spread of 1.47.
