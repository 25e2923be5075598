# Supply crossings

Whole-circuit runs at both supply crossings and every corner, the output stage extracted
from its layout and the other blocks from their schematics with wire estimates, made by
`make crossings` (2026-12-25). High IO is VDD 1.62 V with VDDIO at its top
(3.63 V or 1.98 V); low IO is VDD 1.98 V with VDDIO at its bottom (2.97 V or 1.62 V).
A figure outside the specification's limit is listed under missed. The top33 and top18
decks hold DATA low until 1.65 us, after READY; top33_busy sends it at 200 Mb/s from just
after RESETn release, so the detectors calibrate while PAD toggles on the base legs.

## top33

| corner | crossing | code_n | code_p | rise_vns | fall_vns | duty_pct | vpeak_v | ready_us | bit_errors | missed |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | high_io | 15 | 3 | 1.42-1.44 | 1.29-1.3 | 52.9-53.1 | 2.08 | 0.91 | 0 | vpeak_v |
| tt | low_io | 7 | 7 | 1.01-1.17 | 1.25-1.36 | 46.2-48.9 | 2.16 | 0.93 | 0 | vpeak_v |
| ss_hot | high_io | 15 | 1 | 1.09-1.11 | 0.98-0.983 | 50.3-50.7 | 2.39 | 1.3 | 0 | vpeak_v |
| ss_hot | low_io | 14 | 9 | 1.11-1.27 | 1.29-1.37 | 45.4-46.4 | 2.15 | 1.12 | 0 | vpeak_v |
| ss_cold | high_io | 15 | 4 | 1.24-1.27 | 1.26-1.26 | 52.1-52.5 | 2.18 | 1.05 | 0 | vpeak_v |
| ss_cold | low_io | 7 | 13 | 0.936-1.23 | 1.25-1.38 | 47.7-48.8 | 2.23 | 1.19 | 0 | vpeak_v |
| ff_cold | high_io | 9 | 2 | 1.46-1.5 | 1.29-1.29 | 54.6-54.7 | 2.11 | 0.68 | 0 | vpeak_v |
| ff_cold | low_io | 3 | 6 | 1.01-1.04 | 1.35-1.35 | 46.3-46.8 | 2.12 | 0.8 | 0 | vpeak_v |
| ff_hot | high_io | 14 | 1 | 1.41-1.43 | 1.25-1.26 | 52.1-52.3 | 2.05 | 0.84 | 0 | vpeak_v |
| ff_hot | low_io | 7 | 4 | 1.14-1.17 | 1.28-1.29 | 46.1-46.4 | 2.09 | 0.75 | 0 | vpeak_v |

## top18

| corner | crossing | code_n | code_p | rise_vns | fall_vns | duty_pct | ready_us | bit_errors | missed |
|---|---|---|---|---|---|---|---|---|---|
| tt | high_io | 11 | 2 | 1.19-1.2 | 0.954-0.959 | 54-54.2 | 0.91 | 0 | none |
| tt | low_io | 5 | 6 | 0.939-0.948 | 0.987-0.996 | 48.3-48.3 | 0.9 | 0 | none |
| ss_hot | high_io | 15 | 3 | 1.18-1.18 | 0.831-0.841 | 53.5-53.6 | 1.29 | 0 | none |
| ss_hot | low_io | 10 | 8 | 1.01-1.02 | 0.898-0.909 | 47.7-47.7 | 1.1 | 0 | none |
| ss_cold | high_io | 13 | 4 | 1.23-1.24 | 0.985-0.995 | 55.7-55.7 | 1.05 | 0 | none |
| ss_cold | low_io | 6 | 12 | 0.969-0.978 | 1.08-1.09 | 48-48 | 1.16 | 0 | none |
| ff_cold | high_io | 7 | 0 | 1.1-1.11 | 1.01-1.02 | 53.7-53.7 | 0.68 | 0 | none |
| ff_cold | low_io | 3 | 4 | 0.877-0.882 | 1.12-1.13 | 47.9-47.9 | 0.75 | 0 | none |
| ff_hot | high_io | 11 | 0 | 1.1-1.11 | 0.948-0.952 | 52-52 | 0.82 | 0 | none |
| ff_hot | low_io | 6 | 3 | 0.946-0.953 | 0.94-0.946 | 48.4-48.4 | 0.71 | 0 | none |

## top33_busy

| corner | crossing | code_n | code_p | rise_vns | fall_vns | duty_pct | ready_us | bit_errors | missed |
|---|---|---|---|---|---|---|---|---|---|
| tt | high_io | 15 | 3 | 1.41-1.44 | 1.3-1.3 | 52.7-53.1 | 0.91 | 0 | none |
| ss_hot | high_io | 15 | 2 | 1.18-1.21 | 0.98-0.982 | 51.9-52.3 | 1.3 | 0 | none |
| ss_cold | high_io | 15 | 5 | 1.32-1.36 | 1.25-1.26 | 53.3-54.1 | 1.05 | 0 | none |
| ff_cold | high_io | 9 | 2 | 1.46-1.5 | 1.29-1.29 | 54.3-54.7 | 0.68 | 0 | none |
| ff_hot | high_io | 14 | 1 | 1.4-1.43 | 1.25-1.26 | 51.9-52.2 | 0.84 | 0 | none |
