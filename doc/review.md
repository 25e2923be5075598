# Review table

Each finding of the reviews of the plan (R1-R9, S1-S6) and of the first whole circuit as built (A1-A8), the test or run that shows it closed, and where it stands. Figures come from the sign-off run in CI on a clean clone on 2026-12-25 (`signoff run` on `signoff/pislew.toml`, `signoff/schematic.toml` and `signoff/output_stage.toml`), with the output stage extracted unless marked schematic. The failing cases themselves are described in the Design review of the Pislew plan and in the project's Design review document.

## Review of the plan

| finding | fix as built | test or run | status |
|---|---|---|---|
| R1 cascode overstress on every edge | PB and NB follow PAD's level through followers, dipped and lifted by per-leg coupling pairs | rows vpeak33, vpeak33_schematic, stage_vpeak33 (stage33 prints the peak per device) | open: the stage alone 1.96-2.20 V (extracted); the whole circuit 2.03-2.17 V, where the stage leads at every corner but ff_hot; pending |
| R2 P detector blind to VDDIO - VMID | P replica leg between VDDIO and VMID; the N ramp capacitor on VSS, so the N count follows VDD as the N legs do; P steps traded for N counts past full N drive | rows duty33_cross_low_io, duty33_cross_high_io, duty18_cross_low_io, duty18_cross_high_io; `make crossings` | met: 45.4-54.7 % (3.3 V) and 47.7-55.7 % (1.8 V) at the tt, ss and ff corners of both crossings, 51.9-54.7 % (3.3 V) at high VDDIO with DATA toggling through calibration (`make crossings`); at sf and -40 C the 3.3 V duty cycle fails the window at both crossings |
| R3 duty budget | legs 1:2:4:8, pre-drivers matched, a replica shifter in the N path | rows duty33, duty18 and their mismatch rows | met: 48.2-52.3 % (3.3 V) and 50.0-52.3 % (1.8 V) over the corners, 46.9-50.4 % and 49.7-50.7 % over the mismatch run, extracted |
| R4 data-gated clamps drive PAD | clamps engaged by PAD's level, off in 1.8 V mode | `benches/quiet_stage.sp`: every leg off while PDAT and NDAT toggle | open: PAD moves 3-1146 mV against 50 mV (414 mV at tt), MN2's and MP2's idle current into a PAD that nothing holds; three attempts recorded; pending |
| R5 VMID margin | 126 pF split to both rails, class-AB followers from one reference | rows vmid_error33, vmid_ripple_mv | met: error -9 to +22 mV, ripple 26-51 mV |
| R6 VMID step on the VDDIO ramp | MODE33 from VDDIO against VDD; the 1.8 V mode only once VDDIO is still | row vmid_window33; power-up rows in both orders | met: bias bench -0.40 to -0.076 V, power-up -0.028 V (VDD first) and -0.005 V (VDDIO first) at worst, both at ff_hot |
| R7 N stack resting on VDD | NB and the Y clamp rest at VMID-domain levels | row vpeak33_cross_high_io | open: 2.08 V at tt and 2.39 V at ss_hot, from the stage and the P shifter's first-edge race; pending |
| R8 calibration error paths | fault below 16 counts or with VREF missing, all legs on a timeout, recalibration on a MODE33 change | rows logic_bench, logic_reset, vref_missing_ready, vref_missing_bits | met |
| R9 CI time | one configuration of kind models for the whole circuit | `.ci/run` prints its time | open: 47 minutes on a clean clone (2,791 s on 2026-12-25), over the 30-minute aim, with every corner and mismatch sample kept; most of each whole-circuit run is the calibration itself (see the README's run time) |
| S1 slew and stress judged only on the schematic | the output stage drawn, clean and matched | `signoff/output_stage.toml`; the whole-circuit rows with the stage extracted | met as a run: every whole-circuit row is judged with the stage extracted; its figures are in the README |
| S2 paths on independent supplies | the N path's early stages on VREP, VMID in the 3.3 V mode and VDDIO once the 1.8 V mode is decided, both a copy of VDDIO - VMID | crossing rows; `make crossings` | met for the duty cycle (see R2); the N pre-driver's last stage stays on VDD, whose change the N code now follows |
| S3 forward-biased cascode wells | one cascode a side, its well on X (Y) | row well_fwd33 | met: 0.004 V at worst |
| S4 no skewed corner | sf and fs at both temperatures, VDD 1.62 V | `signoff/schematic.toml` | met: slew 0.870 V/ns at worst, duty 46.2-51.0 % (3.3 V) and 48.9-51.8 % (1.8 V) |
| S5 MODE33 change during a ramp | READY low until the next RESETn | logic bench case "MODE33 change drops READY" | met |
| S6 nothing holds the P legs off without VDD | HOLD from the VDDIO detector, made without VDD, forces every P gate high | row power_up_pad_ua | met: 0.5-3.1 uA over the corners |

## Review of the first whole circuit

| finding | fix as built | test or run | status |
|---|---|---|---|
| A1 the stage decides its own mode | mode from MODE33 through a static translator into the VMID..VDDIO domain; 1.8 V-mode levels only with MODE33 low and VMID near 0 V; DATA held low until BIAS_OK | row vpeak33_cross_low_io; `make crossings` at VDD 1.98 V with VDDIO 2.97 V; power-up rows | partly: the low-IO crossing peaks at 2.16 V at tt (was 2.95 V), no longer from the mode; power-up 1.85-2.15 V (VDD first) and 1.86-2.12 V (VDDIO first), met at the slow corners, the rest from the devices of vpeak33; pending |
| A2 N code blind to temperature at the fast corners | maps fitted from the corner counts by `pislew.codemap` | codes of every corner in the README; row duty33_cross_high_io at tt, ss_hot and ff_cold | met: N codes 3 (ff_cold) and 7 (ff_hot) |
| A3 a missing VREF is not caught | VREF monitor forcing the calibration fault; the bench's detector model trips at the ramp threshold | rows vref_missing_ready, vref_missing_bits; logic bench case "VREF missing" | met: READY stays low, codes 8/8, no bit missed |
| A4 fixed PB dip drags X at code 0 | per-leg coupling pairs, a floor on X, a faster follower | stage33 at codes 0 and 15; vpeak33 | partly: the stage alone 1.96-2.20 V extracted, no longer on X at tt; pending |
| A5 settled swing taken mid-edge | levels over the last 2 ns of 25 ns runs, PAD must be still | `tests/test_measure.py` (slot ends mid-edge), `tests/test_post_top.py` | met |
| A6 integration invents stress peaks | gear in every stress deck; comparator precharge, the non-overlap NOR and the kit load inverters mended | vpeak33 under gear; the check against the default trtol in the README | met for the named devices; the level shifters under 2.0 V at the nominal supplies; the comparators, now clocked only during calibration, no longer among the worst devices; the non-overlap NOR 2.09 V at ff_hot; pending |
| A7 crossing rows judge only what was suspected | `make crossings`, both modes, both crossings, every corner | `doc/crossings.md`; duty and peak rows at tt and at each crossing's worst corner | met for the duty cycle at every corner; the peak voltage misses at every corner and is pending |
| A8 leg range too narrow | P base plus legs 2.6x the base, N 2.2x, from the delay tables | stretch ratio; `make spread` | met: calibrated spread 1.46 (schematic) and 1.51 (extracted), uncompensated 3.53 |
