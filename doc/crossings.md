# Supply crossings

Whole-circuit runs (schematic with wire estimates) at both supply crossings and every
corner, made by `make crossings` (2026-12-23). High IO is VDD 1.62 V with VDDIO at its top
(3.63 V or 1.98 V); low IO is VDD 1.98 V with VDDIO at its bottom (2.97 V or 1.62 V).
A figure outside the specification's limit is listed under missed.

## top33

| corner | crossing | code_n | code_p | rise_vns | fall_vns | duty_pct | vpeak_v | ready_us | bit_errors | missed |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | high_io | 11 | 3 | 1.39-1.44 | 1.13-1.14 | 57.4-57.6 | 2.19 | 0.88 | 0 | duty_pct, vpeak_v |
| tt | low_io | 7 | 7 | 1.04-1.07 | 1.4-1.41 | 43.5-43.7 | 2.16 | 0.89 | 0 | duty_pct, vpeak_v |
| ss_hot | high_io | 15 | 4 | 1.43-1.45 | 1.02-1.02 | 57.4-57.6 | 2.46 | 1.28 | 0 | duty_pct, vpeak_v |
| ss_hot | low_io | 14 | 9 | 1.12-1.16 | 1.45-1.47 | 42.3-42.5 | 2.1 | 1.08 | 0 | duty_pct, vpeak_v |
| ss_cold | high_io | 13 | 5 | 1.32-1.38 | 1.19-1.2 | 59.8-59.9 | 2.42 | 0.98 | 0 | duty_pct, vpeak_v |
| ss_cold | low_io | 9 | 13 | 0.907-0.971 | 1.6-1.6 | 38-39 | 2.19 | 1.14 | 0 | duty_pct, vpeak_v |
| ff_cold | high_io | 4 | 2 | 1.38-1.43 | 1.06-1.06 | 58.8-58.9 | 2.22 | 0.63 | 0 | duty_pct, vpeak_v |
| ff_cold | low_io | 2 | 6 | 1.01-1.07 | 1.35-1.36 | 45.4-45.6 | 2.16 | 0.76 | 0 | vpeak_v |
| ff_hot | high_io | 11 | 1 | 1.42-1.47 | 1.07-1.07 | 55.3-55.4 | 2.27 | 0.81 | 0 | vpeak_v |
| ff_hot | low_io | 6 | 4 | 1.16-1.2 | 1.09-1.1 | 48.6-48.7 | 2.1 | 0.73 | 0 | vpeak_v |

## top18

| corner | crossing | code_n | code_p | rise_vns | fall_vns | duty_pct | ready_us | bit_errors | missed |
|---|---|---|---|---|---|---|---|---|---|
| tt | high_io | 9 | 2 | 1.24-1.24 | 0.962-0.966 | 57.3-57.3 | 0.88 | 0 | duty_pct |
| tt | low_io | 5 | 6 | 0.965-0.969 | 1.05-1.06 | 48.1-48.1 | 0.88 | 0 | none |
| ss_hot | high_io | 15 | 3 | 1.23-1.23 | 0.93-0.938 | 56-56.1 | 1.28 | 0 | duty_pct |
| ss_hot | low_io | 12 | 9 | 1.09-1.1 | 1.07-1.08 | 47.5-47.5 | 1.08 | 0 | none |
| ss_cold | high_io | 11 | 4 | 1.28-1.28 | 1.02-1.03 | 61.5-61.6 | 0.99 | 0 | duty_pct |
| ss_cold | low_io | 7 | 12 | 0.99-1 | 1.21-1.22 | 27.4-35.9 | 1.14 | 0 | duty_pct |
| ff_cold | high_io | 3 | 0 | 1.14-1.14 | 0.913-0.915 | 57.1-57.2 | 0.64 | 0 | duty_pct |
| ff_cold | low_io | 0 | 4 | 0.898-0.902 | 1.02-1.02 | 48.8-48.8 | 0.73 | 0 | none |
| ff_hot | high_io | 9 | 0 | 1.15-1.16 | 0.871-0.876 | 54.9-55 | 0.8 | 0 | none |
| ff_hot | low_io | 4 | 3 | 0.975-0.983 | 0.803-0.805 | 50.6-50.7 | 0.7 | 0 | none |
