# Pislew datasheet

Pislew is a slew-controlled output driver for the external memory and sensor bus of a microcontroller on SKY130. It drives PAD at 200 Mb/s in a 3.3 V mode (VDDIO 2.97-3.63 V) or a 1.8 V mode (VDDIO 1.62-1.98 V), and it holds the edge inside a slew window into 10 pF from -40 to 125 C. Only 1.8 V thin-oxide devices are used. In the 3.3 V mode they are stacked between VDDIO and a mid-rail bias VMID, which the IP makes and decouples itself. After reset, two PVT detectors time a ramp charged by a replica of one N leg and one P leg, and the calibration logic turns the two counts into 4-bit codes. The codes switch binary-weighted legs on beside each side's base leg, so slow silicon gets more drive and fast silicon less. ESD clamps belong to the chip's pad ring. The technique follows the PVT-detector compensation of "A 2.5-GHz 2xVDD 16-nm FinFET digital output buffer with slew rate and duty cycle self-adjustment" (Lee, Su, Tolentino and Wang).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| DATA | in | 0..VDD | data, up to 200 Mb/s |
| RESETn | in | 0..VDD | low resets the logic; its rising edge starts calibration. Release it only once VDD and VDDIO are both in range |
| CLK | in | 0..VDD | 100 MHz calibration clock |
| VREF | in | 0.90 V | detector reference (the benches feed it through 1 kohm) |
| PAD | out | 0..VDDIO | to the pad ring |
| READY | out | 0..VDD | high once the codes are latched and the legs settled; stays low after a calibration fault or a change of mode |
| VDD | supply | 1.62-1.98 V | core: logic, detectors, N side |
| VDDIO | supply | 2.97-3.63 V or 1.62-1.98 V | pad supply; the mode follows from it |
| VSS | supply | 0 V | ground |

## Operating conditions

| quantity | range |
|---|---|
| VDD | 1.62 to 1.98 V |
| VDDIO, 3.3 V mode | 2.97 to 3.63 V |
| VDDIO, 1.8 V mode | 1.62 to 1.98 V |
| junction temperature | -40 to 125 C |
| load | 10 pF through 5 ohm |
| data rate | up to 200 Mb/s |
| calibration | once after RESETn, held until the next reset |
| VDDIO ramp | 1 us in the bias benches, 200 ns in the power-up and whole-circuit benches (see Start-up) |
| DATA, RESETn, CLK | from the core at VDD, through 200 ohm with 100 ps edges in every bench |
| process corners judged | tt, ss and ff at both temperature ends; sf and fs on the schematic |

The slew is taken at the load capacitor between 20 and 80 % of the settled swing. The duty cycle is taken at VDDIO/2 on an alternating pattern.

## Results

Every figure below names its run and says whether it comes from the model, the schematic or an extracted layout. "Sign-off run" is the run that `.ci/run` made on a clean clone on 2026-12-25 (`signoff run` on the three configurations), in which the output stage is extracted from its layout (capacitance only) and every other block is simulated from its schematic with wire estimates. Ranges are over the five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) unless marked.

| quantity | limit | typical (tt) | range | source |
|---|---|---|---|---|
| slew, 3.3 V mode, rise / fall | 0.8-2.4 V/ns | 1.17-1.20 / 1.33 | 0.922-1.39 | sign-off run, extracted stage |
| slew, 3.3 V mode, sf and fs corners | 0.8-2.4 V/ns | | from 0.870 | sign-off run, schematic |
| slew, 1.8 V mode | 0.5-1.5 V/ns | 1.01-1.04 | 0.765-1.19 | sign-off run, extracted stage |
| fastest over slowest 3.3 V edge, calibrated | at most 2.0 (stretch) | | 1.51 | sign-off run, extracted stage |
| same, codes held at tt (uncompensated) | | | 3.53 | `make spread`, schematic |
| duty cycle, 3.3 V / 1.8 V mode | 44-56 % | 48.2-48.6 / 50.0 | 48.2-52.3 / 50.0-52.3 | sign-off run, extracted stage |
| duty cycle over the mismatch run (10 samples a mode, tt), 3.3 V / 1.8 V mode | 44-56 % | | 46.9-50.4 / 49.7-50.7 | sign-off run, extracted stage |
| RESETn release to READY, 3.3 V mode | at most 2 us | 0.84 us | 0.62-1.29 us | sign-off run, extracted stage |
| power, 3.3 V mode, 200 Mb/s, 10 pF | at most 30 mW | 17.8 mW | tt only | sign-off run, extracted stage |
| peak device voltage, 3.3 V mode | at most 2.0 V | 2.03 V | 2.03-2.17 V (missed) | sign-off run, extracted stage |
| peak device voltage, 3.3 V mode | at most 2.0 V | 1.94 V | 1.85-2.14 V (missed) | sign-off run, schematic |
| VMID - VDDIO/2, 0.5 mA load | within 30 mV | 8.7 mV | -8.6 to 22.0 mV | sign-off run, schematic |
| VDDIO detector quiescent current | at most 1 mA | 0.68 mA | 0.46-0.997 mA | sign-off run, schematic |
| VMID ripple with PAD toggling | at most 60 mV | 36.7 mV | up to 51.3 mV | sign-off run, extracted stage |
| model slew against transistors, every code | at most 10 % | 2.0 % | 1.1-8.1 % | sign-off run (model bench), extracted stage |
| bit errors, every corner and both modes | 0 | 0 | 0 | sign-off run, extracted stage |
| logic: route violations, setup / hold slack at 100 MHz | 0, at least 0 | | 0, 1.054 / 0.121 ns | sign-off run (flow bench) |
| PRBS-7 eye width, 1,016 bits, 3.3 V mode | | 5.00 ns | 4.79-5.00 ns | `make records` of 2026-12-25, model |

The peak device voltage misses its 2.0 V limit. In the 3.3 V mode the stage's N cascode MN2 reaches 2.17 V at ss_cold at the start of a fall, and core gates on VDD overshoot 1.98 V by more than the 20 mV left. At the supply crossings the duty cycle holds 45.4-54.7 % in the 3.3 V mode, also with DATA toggling through calibration, and 47.7-55.7 % in the 1.8 V mode at the tt, ss and ff corners (`doc/crossings.md`). At sf and -40 C the 3.3 V duty cycle fails the 44-56 % window at both crossings. These items stand open in `signoff/pending` with their causes.

## Curves

Calibrated and uncompensated 3.3 V slew at each corner (`make spread`, schematic; the grey band is the limit). Calibration pulls a spread of 3.53 down to 1.46.

![slew against corner](slew_corners.png)

Latched codes at each corner, both modes (sign-off run, post logs of top33 and top18). The N code follows temperature at the fast corners. At the slow corners every N leg is on, and the P code gives up one step at ss_cold and three at ss_hot (see Start-up).

![codes against corner](codes_corners.png)

Slew against code, stage and pre-drivers from the model bench's code sweep (points) with the model over it (lines), at the five corners (the model bench runs that `make records` made on 2026-12-25, extracted stage). The model takes its currents from codes 0 and 15 only, so the other fourteen codes test it.

![slew against code](slew_code_model.png)

VMID start-up on a 1 us VDDIO ramp into the 3.3 V mode with VDD up first (bias33 bench at the five corners, `make datasheet`, schematic). VMID rises with VDDIO, stays inside [VDDIO - 1.9, 1.9] V along the ramp (row vmid_window33) and is settled when the ramp ends.

![VMID start-up](vmid_startup.png)

Duty cycle over the ten mismatch samples at tt, both modes (sign-off run, extracted stage; each bar spans the lowest and highest period).

![duty over the mismatch run](duty_mismatch.png)

The long PRBS-7 records through the model at the calibrated codes (`make records`, `doc/records.md`).

![eyes](records_eye.png)

The drawn output stage (44,864 um2; zero DRC errors in KLayout and Magic and an LVS match in netgen in the sign-off run).

![output stage layout](output_stage_layout.png)

## Start-up

VDD and VDDIO may come up in either order. HOLD, made from VDDIO alone, holds every P leg off while VDD is absent, and PAD then sources at most 3.1 uA (sign-off run, power-up benches, extracted stage). The VDDIO detector sets MODE33 from VDDIO against VDD, and it raises BIAS_OK once VDDIO has stopped rising. This holds for VDDIO ramps as fast as those of the benches (1 us in the bias benches, 200 ns in the power-up and whole-circuit benches). A slower ramp (one of 50 us fails) reads as still, so the 1.8 V mode is taken for part of the ramp, with VMID at 0 V and VREP on VDDIO, and BIAS_OK can rise before VDDIO is in range. The mode and bias still end right. In the bias bench BIAS_OK rose 1.08-1.26 us after the start of a 1 us VDDIO ramp (schematic). RESETn may be released once both supplies are in range. The logic then waits for BIAS_OK, raises GO, counts CLK cycles until each detector trips, maps the counts to codes and raises READY four cycles after the enables are set. Every N leg is on from an N count of 54, which the slow corners pass at VDD 1.62 V. The fall then cannot reach its aim, so in the 3.3 V mode the P code gives up one step for every eight counts past 54 (one step at ss_cold, three at ss_hot), and the rise does not run ahead of the fall at high VDDIO. READY came 0.84 us after RESETn release at tt and 1.29 us at ss_hot, against a 2 us limit (sign-off run). PAD is held low until BIAS_OK. DATA's gate then opens during the next low bit, and until READY only the base legs drive PAD, which can lose bits at 200 Mb/s (they do at sf and -40 C), so data is valid from READY on. A ramp that does not trip within 128 cycles takes every leg of that side, a count under 16 or a missing VREF is a calibration fault that takes code 8 and keeps READY low, and a change of MODE33 after calibration drops READY until the next reset. The codes are held until the next RESETn, so the slew and duty rows hold at the temperature and supplies at which the part calibrated. Codes taken at 125 C fail the duty window at -40 C. Codes taken with both supplies at the top of their ranges fail the duty window and the slew limit with both at the bottom. Pulse RESETn to recalibrate after such a change.

## Area and power

The output stage is drawn and takes 44,864 um2. The calibration logic, placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd, takes 5,869 um2 of cells on a 120 x 120 um block, with no routing violation and 1.054 ns of setup and 0.121 ns of hold slack at 100 MHz over its slow and fast corners with a 5 % derate (sign-off run, flow bench; the area is from the flow run of 2026-12-25). The other analog blocks are not drawn yet, so no total area is given. Total VDD and VDDIO power at tt in the 3.3 V mode with 200 Mb/s into 10 pF is 17.8 mW (sign-off run). The VDDIO detector draws 0.46-0.997 mA from VDDIO at rest (sign-off run, schematic).

## Duty cycle and why there is no corrector

At 200 Mb/s the 44-56 % window leaves 0.6 ns of difference between the rise and fall propagation delays. We spend it by matching rather than correcting. The N path carries a replica of the P path's level shifter and runs its delay stages on a copy of the P side's supply, and the P and N paths from DATA to the leg gates match within 73 ps at tt and 110 ps at the low-VDDIO crossing (top33 with the stage on its schematic, timed from DATA to PG1 and NG1). The non-overlap dead time is equal on both edges within 40 ps at the five corners (predriver and nonoverlap benches, schematic). The binary legs step the drive by 8 % or less, so the two codes leave the edges apart by at most half a step. On a 10 ns period these spend about 0.7 % of duty for the paths at tt (1.1 % at the low-VDDIO crossing), 0.4 % for the dead time and about 0.6 % for half a code step (4 % of a 1.4 ns half-swing time), some 1.7 % of the 6 % each way, worked out from the figures above rather than simulated as a sum. In the sign-off run the 3.3 V duty cycle is 48.2-52.3 % over the corners and 46.9 % at worst over the mismatch run. An analog corrector would add a feedback loop whose stability and start-up must be shown at every corner, and its integrator would settle over many bits, well after READY. It is planned together with closed-loop slew feedback. The supply crossings, where VDD and VDDIO sit at opposite ends of their ranges, are where matching runs out. There the N path's early stages run on a copy of the P side's supply in both modes, the N detector's count follows VDD as the N legs do, and where the N legs run out at VDD 1.62 V the P code gives up steps with them. So the duty cycle holds 45.4-54.7 % (3.3 V) and 47.7-55.7 % (1.8 V) at the tt, ss and ff corners (`doc/crossings.md`). At sf and -40 C the 3.3 V duty cycle fails the 44-56 % window at both crossings. At high VDDIO the 3.3 V duty cycle stays within 51.9-54.7 % when DATA toggles through calibration, which can move the P code by a step.

## The model

`model/pislew_pad.va`, compiled by OpenVAF, drives PAD as a current from VDDIO while DATA is high and into VSS while it is low. Each side's current is its base current plus one unit for each enabled unit of the binary legs, shaped by the stage's output characteristic, tanh(V/Vk)(1 + lambda V). The drive turns on through a chain of six lags for the pre-driver's delay and two for its edge. The model bench (`pislew/model_bench.py`, row model_slew) takes every parameter from runs at the corner in hand: the pre-driver's delay and edge from the leg gates, Vk and lambda from a DC sweep of PAD, and the base and unit currents from the slews at codes 0 and 15. It then compares rise and fall at every code of both sides in both modes. The largest difference was 2.0 % at tt, 7.8 % at ss_hot and 8.1 % at ss_cold, where the base leg alone is slower than the legs' steps predict (sign-off run, extracted stage). The model has one lag chain for both sides, so its duty cycle shows only the stage's own asymmetry, not the pre-drivers' or the level shifter's. Its lag chain matches the pre-driver's delay from its input to the leg gates within 21 ps.

In the PRBS-7 records (`doc/records.md`) the eye is 2.92-3.61 V high and 4.79-5.00 ns wide, no bit is missed, and isolated bits keep a duty cycle of 49.4-52.1 %.

## What is not verified

- The peak device voltage misses 2.0 V at every corner, on the schematic and with the stage extracted, at the supply crossings (up to 2.39 V) and through power-up (up to 2.15 V, VDD first, with a 200 ns VDDIO ramp). A slower VDDIO ramp overstresses the replica rail and the P side further. Long-term reliability at these levels is not assessed.
- With every leg off, PAD drifts by up to 1.15 V over 40 ns because nothing holds it (quiet-stage bench, extracted).
- Only the output stage is drawn. Every other block is simulated from its schematic with estimated wire loads.
- Noise is not simulated, and the comparator offsets are untrimmed and judged only through the ten mismatch samples.
- The model is compared on slew only. Its duty cycle and delay are not compared with the whole circuit.
- Mismatch is judged at tt only, on ten fixed-seed samples. At ss_hot with VDD 1.62 V and VDDIO 3.63 V ten fixed-seed samples were run once outside sign-off (top33, stage extracted, run of 2026-12-25): nine held the 3.3 V duty cycle at 48.6-52.8 %, and in the tenth READY came 1.43 us after RESETn release, after that deck's alternating stretch had begun, so its duty cycle was not measured.
- The logic is timed with the kit's libraries, which stop at 100 C and at 1.60 V (slow) and 1.95 V (fast), so not at 125 C or at VDD 1.98 V.
- Aging, ESD and latch-up are outside this IP (ESD clamps belong to the pad ring).
