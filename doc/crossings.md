# Supply crossings

Whole-circuit runs at both supply crossings and every corner, the output stage extracted
from its layout and the other blocks from their schematics with wire estimates, made by
`make crossings` (2026-12-24). High IO is VDD 1.62 V with VDDIO at its top
(3.63 V or 1.98 V); low IO is VDD 1.98 V with VDDIO at its bottom (2.97 V or 1.62 V).
A figure outside the specification's limit is listed under missed.

## top33

| corner | crossing | code_n | code_p | rise_vns | fall_vns | duty_pct | vpeak_v | ready_us | bit_errors | missed |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | high_io | 12 | 3 | 1.41-1.44 | 1.17-1.17 | 54.7-54.9 | 2.1 | 0.92 | 0 | vpeak_v |
| tt | low_io | 8 | 7 | 1.01-1.16 | 1.32-1.43 | 45.4-48.2 | 2.16 | 0.93 | 0 | vpeak_v |
| ss_hot | high_io | 15 | 4 | 1.4-1.41 | 0.98-0.981 | 55.6-55.8 | 2.36 | 1.33 | 0 | vpeak_v |
| ss_hot | low_io | 15 | 9 | 1.06-1.27 | 1.34-1.42 | 43.6-45 | 2.13 | 1.12 | 0 | duty_pct, vpeak_v |
| ss_cold | high_io | 14 | 5 | 1.33-1.37 | 1.22-1.22 | 54.2-54.9 | 2.18 | 1.04 | 0 | vpeak_v |
| ss_cold | low_io | 10 | 13 | 0.936-1.23 | 1.44-1.57 | 46.3-47.3 | 2.23 | 1.19 | 0 | vpeak_v |
| ff_cold | high_io | 5 | 2 | 1.46-1.5 | 1.06-1.06 | 58.2-58.4 | 2.12 | 0.67 | 0 | duty_pct, vpeak_v |
| ff_cold | low_io | 3 | 6 | 1.01-1.04 | 1.35-1.35 | 46.2-46.7 | 2.12 | 0.8 | 0 | vpeak_v |
| ff_hot | high_io | 11 | 1 | 1.41-1.43 | 1.12-1.12 | 53.7-54.2 | 2.06 | 0.85 | 0 | vpeak_v |
| ff_hot | low_io | 7 | 4 | 1.14-1.17 | 1.28-1.29 | 46.1-46.3 | 2.08 | 0.75 | 0 | vpeak_v |

## top18

| corner | crossing | code_n | code_p | rise_vns | fall_vns | duty_pct | ready_us | bit_errors | missed |
|---|---|---|---|---|---|---|---|---|---|
| tt | high_io | 11 | 2 | 1.19-1.2 | 0.954-0.958 | 54.1-54.1 | 0.92 | 0 | none |
| tt | low_io | 6 | 6 | 0.94-0.948 | 1.04-1.05 | 47.9 | 0.9 | 0 | none |
| ss_hot | high_io | 15 | 3 | 1.18-1.18 | 0.833-0.839 | 53.8-53.8 | 1.32 | 0 | none |
| ss_hot | low_io | 14 | 8 | 1.01-1.02 | 1.03-1.05 | 46.3-46.3 | 1.1 | 0 | none |
| ss_cold | high_io | 12 | 4 | 1.23-1.24 | 0.964-0.971 | 55.7-55.7 | 1.03 | 0 | none |
| ss_cold | low_io | 8 | 12 | 0.968-0.979 | 1.18-1.19 | 46.9-47 | 1.16 | 0 | none |
| ff_cold | high_io | 4 | 0 | 1.1-1.11 | 0.873-0.875 | 55.5-55.7 | 0.67 | 0 | none |
| ff_cold | low_io | 2 | 4 | 0.877-0.882 | 1.06-1.06 | 48.5-48.5 | 0.75 | 0 | none |
| ff_hot | high_io | 10 | 0 | 1.1-1.11 | 0.911-0.914 | 52.4-52.4 | 0.83 | 0 | none |
| ff_hot | low_io | 5 | 3 | 0.947-0.952 | 0.897-0.9 | 48.8-48.8 | 0.71 | 0 | none |
