# Supply crossings

Whole-circuit runs at both supply crossings and every corner, the output stage extracted
from its layout and the other blocks from their schematics with wire estimates, made by
`make crossings` (2026-12-23). High IO is VDD 1.62 V with VDDIO at its top
(3.63 V or 1.98 V); low IO is VDD 1.98 V with VDDIO at its bottom (2.97 V or 1.62 V).
A figure outside the specification's limit is listed under missed.

## top33

| corner | crossing | code_n | code_p | rise_vns | fall_vns | duty_pct | vpeak_v | ready_us | bit_errors | missed |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | high_io | 12 | 3 | 1.41-1.44 | 1.17-1.17 | 54.7-54.9 | 2.11 | 0.92 | 0 | vpeak_v |
| tt | low_io | 8 | 7 | 1.01-1.16 | 1.32-1.43 | 45.4-48.2 | 2.16 | 0.93 | 0 | vpeak_v |
| ss_hot | high_io | 15 | 4 | 1.4-1.42 | 0.98-0.981 | 55.6-55.8 | 2.36 | 1.33 | 0 | vpeak_v |
| ss_hot | low_io | 15 | 9 | 1.06-1.27 | 1.34-1.42 | 43.6-45 | 2.13 | 1.12 | 0 | duty_pct, vpeak_v |
| ss_cold | high_io | 14 | 5 | 1.33-1.37 | 1.22-1.22 | 54.2-55 | 2.18 | 1.04 | 0 | vpeak_v |
| ss_cold | low_io | 10 | 13 | 0.937-1.23 | 1.44-1.57 | 46.3-47.4 | 2.23 | 1.19 | 0 | vpeak_v |
| ff_cold | high_io | 5 | 2 | 1.46-1.5 | 1.06-1.06 | 58.2-58.4 | 2.12 | 0.67 | 0 | duty_pct, vpeak_v |
| ff_cold | low_io | 3 | 6 | 1.01-1.04 | 1.35-1.35 | 46.2-46.7 | 2.12 | 0.8 | 0 | vpeak_v |
| ff_hot | high_io | 11 | 1 | 1.41-1.43 | 1.12-1.12 | 53.8-54.1 | 2.06 | 0.85 | 0 | vpeak_v |
| ff_hot | low_io | 7 | 4 | 1.14-1.17 | 1.28-1.29 | 46.1-46.4 | 2.09 | 0.75 | 0 | vpeak_v |

## top18

| corner | crossing | code_n | code_p | rise_vns | fall_vns | duty_pct | ready_us | bit_errors | missed |
|---|---|---|---|---|---|---|---|---|---|
| tt | high_io | 11 | 2 | 1.19-1.2 | 0.954-0.961 | 55.5-55.6 | 0.92 | 0 | none |
| tt | low_io | 6 | 6 | 0.938-0.946 | 1.04-1.05 | 46.1-46.1 | 0.9 | 0 | none |
| ss_hot | high_io | 15 | 3 | 1.19-1.19 | 0.831-0.838 | 55.5-55.5 | 1.32 | 0 | none |
| ss_hot | low_io | 14 | 8 | 1.01-1.02 | 1.03-1.04 | 44.6-44.6 | 1.1 | 0 | none |
| ss_cold | high_io | 12 | 4 | 1.24-1.24 | 0.964-0.975 | 58.9-58.9 | 1.03 | 0 | duty_pct |
| ss_cold | low_io | 8 | 12 | 0.966-0.975 | 1.19-1.2 | 43.7-43.7 | 1.16 | 0 | duty_pct |
| ff_cold | high_io | 4 | 0 | 1.1-1.11 | 0.873-0.875 | 57-57 | 0.67 | 0 | duty_pct |
| ff_cold | low_io | 2 | 4 | 0.876-0.881 | 1.06-1.06 | 47 | 0.75 | 0 | none |
| ff_hot | high_io | 10 | 0 | 1.11-1.12 | 0.912-0.915 | 53.6-53.6 | 0.83 | 0 | none |
| ff_hot | low_io | 5 | 3 | 0.942-0.951 | 0.896-0.901 | 47.8-47.9 | 0.71 | 0 | none |
