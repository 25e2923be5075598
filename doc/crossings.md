# Supply crossings

Whole-circuit runs at both supply crossings and every corner, the output stage extracted
from its layout and the other blocks from their schematics with wire estimates, made by
`make crossings` (2026-12-23). High IO is VDD 1.62 V with VDDIO at its top
(3.63 V or 1.98 V); low IO is VDD 1.98 V with VDDIO at its bottom (2.97 V or 1.62 V).
A figure outside the specification's limit is listed under missed.

## top33

| corner | crossing | code_n | code_p | rise_vns | fall_vns | duty_pct | vpeak_v | ready_us | bit_errors | missed |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | high_io | 12 | 3 | 1.41-1.45 | 1.17-1.17 | 55.4-55.6 | 2.19 | 0.92 | 0 | vpeak_v |
| tt | low_io | 7 | 7 | 0.968-1.13 | 1.24-1.36 | 45.3-48.4 | 2.18 | 0.93 | 0 | vpeak_v |
| ss_hot | high_io | 15 | 4 | 1.4-1.42 | 0.98-0.981 | 56.9-57 | 2.35 | 1.33 | 0 | duty_pct, vpeak_v |
| ss_hot | low_io | 15 | 9 | 1.05-1.26 | 1.34-1.42 | 45.2-46.7 | 2.14 | 1.12 | 0 | vpeak_v |
| ss_cold | high_io | 14 | 5 | 1.32-1.38 | 1.22-1.22 | 56.8-57.2 | 2.43 | 1.04 | 0 | duty_pct, vpeak_v |
| ss_cold | low_io | 10 | 13 | 0.935-1.25 | 1.46-1.56 | 46.4-48.6 | 2.26 | 1.19 | 0 | vpeak_v |
| ff_cold | high_io | 5 | 2 | 1.46-1.51 | 1.06-1.06 | 59.1-59.1 | 2.23 | 0.67 | 0 | duty_pct, vpeak_v |
| ff_cold | low_io | 3 | 6 | 0.997-1.05 | 1.35-1.35 | 47.8-48.3 | 2.16 | 0.79 | 0 | vpeak_v |
| ff_hot | high_io | 11 | 1 | 1.39-1.44 | 1.12-1.12 | 54.7-54.7 | 2.11 | 0.85 | 0 | vpeak_v |
| ff_hot | low_io | 7 | 4 | 1.13-1.17 | 1.28-1.29 | 48-48.2 | 2.08 | 0.75 | 0 | vpeak_v |

## top18

| corner | crossing | code_n | code_p | rise_vns | fall_vns | duty_pct | ready_us | bit_errors | missed |
|---|---|---|---|---|---|---|---|---|---|
| tt | high_io | 11 | 2 | 1.19-1.2 | 0.955-0.958 | 56.9-56.9 | 0.92 | 0 | duty_pct |
| tt | low_io | 6 | 6 | 0.938-0.945 | 1.04-1.05 | 47.6-47.7 | 0.9 | 0 | none |
| ss_hot | high_io | 15 | 3 | 1.18-1.19 | 0.833-0.839 | 56.3-56.4 | 1.32 | 0 | duty_pct |
| ss_hot | low_io | 14 | 8 | 1.01-1.02 | 1.03-1.05 | 46.4-46.4 | 1.1 | 0 | none |
| ss_cold | high_io | 12 | 4 | 1.24-1.24 | 0.964-0.973 | 61.9-62 | 1.03 | 0 | duty_pct |
| ss_cold | low_io | 8 | 12 | 0.966-0.973 | 1.19-1.2 | 45.8-45.8 | 1.16 | 0 | none |
| ff_cold | high_io | 4 | 0 | 1.1-1.11 | 0.872-0.875 | 58.1-58.1 | 0.67 | 0 | duty_pct |
| ff_cold | low_io | 2 | 4 | 0.875-0.88 | 1.06-1.06 | 48.2-48.2 | 0.75 | 0 | none |
| ff_hot | high_io | 10 | 0 | 1.11-1.12 | 0.911-0.916 | 54.3-54.3 | 0.83 | 0 | none |
| ff_hot | low_io | 5 | 3 | 0.948-0.953 | 0.894-0.9 | 49.1-49.1 | 0.71 | 0 | none |
