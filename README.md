# Pislew

Pislew is a self-calibrating, slew-controlled output driver on SKY130 for the memory and sensor bus of an automotive microcontroller. It drives a 3.3 V or 1.8 V edge into 5 ohm and 10 pF at 200 Mb/s with 1.8 V thin-oxide devices only, stacked between VDDIO and a mid-rail bias VMID. After reset two PVT detectors time a ramp charged by a replica of one N leg and one P leg, and the calibration logic turns the two counts into 4-bit codes that switch binary-weighted compensation legs on beside each side's base leg. The technique follows the PVT-detector compensation of "A 2.5-GHz 2xVDD 16-nm FinFET digital output buffer with slew rate and duty cycle self-adjustment" (Lee, Su, Tolentino and Wang). There is no duty-cycle corrector; the datasheet, `doc/datasheet.md`, explains why and gives the IP's pins, operating conditions, results and curves.

```
 DATA -> input buffer -> nonoverlap -+- DP0 -> level_shifter -------> predriver_p -> PG1..5, PDAT -+
                                     |        (VDD to VMID..VDDIO)   (VMID..VDDIO)                  +-> output_stage -> PAD
                                     +- DN0 -> level_shifter -------> predriver_n -> NG1..5, NDAT -+   (base + 4 binary legs a side,
                                              (delay replica         (early stages on VREP,            one cascode a side, dynamic bias)
                                               on 0..VREP)            last stage on 0..VDD)
 VDDIO, VDD -> vddio_detector -> VMID (+100 pF), MODE33, BIAS_OK, HOLD
 VMID, VDD, MODE33 -> replica_rail -> VREP (VMID in the 3.3 V mode, VDD in the 1.8 V mode)
 GO, CLK, VREF -> pvt_detector_n (replica N leg) -> NTRIP -+
 GO, CLK, VREF -> pvt_detector_p (replica P leg) -> PTRIP -+-> calibration logic (SystemVerilog in d_cosim) -> EN_N[3:0], EN_P[3:0] (level-shifted), GO, READY
 RESETn, MODE33, BIAS_OK ----------------------------------+
```

## Results

The figures below come from the sign-off run that `.ci/run` made on a clean clone of this tree on 2026-12-25 (`signoff run` on `signoff/pislew.toml`, `signoff/schematic.toml` and `signoff/output_stage.toml`). In `signoff/pislew.toml` the output stage is extracted from its layout (capacitance only, Magic's netlist with the parallel fingers merged) and every other block is simulated from its schematic with wire estimates. "Worst" is over the five locked corners (or the ten mismatch samples), and "where" names it.

| row | limit | tt | worst | where | status |
|---|---|---|---|---|---|
| slew, 3.3 V mode, rise / fall | 0.8-2.4 V/ns | 1.17-1.20 / 1.33 | 0.922 / 0.947 | ss_cold / ss_hot | met |
| slew, 3.3 V mode, skewed corners (sf, fs), schematic | 0.8-2.4 V/ns | | 0.870 | sf_cold | met |
| slew, 1.8 V mode, rise / fall | 0.5-1.5 V/ns | 1.03-1.04 / 1.01-1.02 | 0.765 | ss_hot | met |
| duty, 3.3 V mode | 44-56 % | 48.2-48.6 | 52.3 | ss_cold | met |
| duty, 1.8 V mode | 44-56 % | 50.0 | 52.3 | ss_cold | met |
| duty, skewed corners, 3.3 V / 1.8 V mode, schematic | 44-56 % | | 46.2 / 51.8 | fs_hot / sf_cold | met |
| slew and duty, 3.3 V mode, mismatch run | as above | | 1.096 V/ns, 46.9 % | sample 4 | met |
| slew and duty, 1.8 V mode, mismatch run | as above | | 0.958 V/ns, 49.7-50.7 % | sample 4 | met |
| peak device voltage, 3.3 V mode | at most 2.0 V | 2.03 | 2.17 | ss_cold | missed, pending |
| peak device voltage, mismatch run | at most 2.0 V | | 2.10 (1.95 at best) | sample 6 | missed, pending |
| RESETn release to READY, 3.3 V / 1.8 V mode | at most 2 us | 0.84 / 0.82 | 1.29 / 1.27 | ss_hot | met |
| READY over the mismatch run, 3.3 V / 1.8 V mode | at most 2 us | | 0.88 / 0.88 | sample 10 | met |
| power, 3.3 V mode | at most 30 mW | 17.8 | | tt only | met |
| bit errors, both modes, every corner | 0 | 0 | 0 | | met |
| VMID start-up, 3.3 V / 1.8 V mode | at most 1 us | 0 / 0.13 | 0 / 0.23 | ss_hot | met |
| model against transistors, every code | at most 10 % | 2.0 | 8.1 | ss_cold | met |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | met |
| flow: route violations, setup and hold slack (worst of the slow and fast corner) | 0, at least 0 ns | | 0, 1.054 ns, 0.121 ns | | met |
| stretch: fastest over slowest 3.3 V edge | at most 2.0 | | 1.51 | | met (printed, gates nothing) |

Project rows, from the same run:

| row | limit | tt | worst | where | status |
|---|---|---|---|---|---|
| cascode drain junction forward bias | at most 0.4 V | 0.000 | 0.004 | ss_hot | met |
| duty, VDD 1.98 V with VDDIO 2.97 V, 3.3 V mode | 44-56 % | 46.2-48.9 | 45.4 | ss_hot | met |
| duty, VDD 1.62 V with VDDIO 3.63 V, 3.3 V mode | 44-56 % | 52.9-53.1 | 54.7 | ff_cold (ss_hot 50.7) | met |
| duty, VDD 1.62 V with VDDIO 3.63 V, 3.3 V mode, DATA toggling through calibration | 44-56 % | 52.7-53.1 | 54.7 | ff_cold (ss_hot 52.3) | met |
| duty, VDD 1.62 V with VDDIO 1.98 V, 1.8 V mode | 44-56 % | 54.1-54.2 | 55.7 | ss_cold | met |
| duty, VDD 1.98 V with VDDIO 1.62 V, 1.8 V mode | 44-56 % | 48.3 | 47.7 | ss_hot | met |
| peak device voltage, VDD 1.98 V with VDDIO 2.97 V | at most 2.0 V | 2.16 | 2.16 | tt (ss_hot 2.15) | missed, pending |
| peak device voltage, VDD 1.62 V with VDDIO 3.63 V | at most 2.0 V | 2.08 | 2.39 | ss_hot | missed, pending |
| VMID outside [VDDIO - 1.9, 1.9] V on the ramp | at most 0 V | -0.24 | -0.076 | ff_hot | met |
| VMID - VDDIO/2, loaded by 0.5 mA | within 30 mV | 8.7 | 22.0 | ss_cold | met |
| VDDIO detector quiescent current | at most 1 mA | 0.68 | 0.997 | ff_cold | met |
| VMID ripple with PAD toggling | at most 60 mV | 36.7 | 51.3 | ff_cold | met |
| VREF missing: READY rises, bits missed | 0, 0 | 0, 0 | | tt only | met |
| power-up, VDD first: peak device voltage | at most 2.0 V | 2.08 | 2.15 | ff_cold | missed, pending |
| power-up, VDD first: VMID window | at most 0 V | -0.13 | -0.028 | ff_hot | met |
| power-up, VDDIO first: peak device voltage | at most 2.0 V | 2.09 | 2.12 | ff_cold | missed, pending |
| power-up, VDDIO first: VMID window | at most 0 V | -0.16 | -0.005 | ff_hot | met |
| PAD current with VDD absent | at most 10 uA | 1.8 | 3.1 | ff_cold | met |

The crossing rows are judged at tt and at the worst corner that `make crossings` finds, the high-VDDIO duty cycle also at ss_hot (`doc/crossings.md` has every corner). The peak device voltage is 2.03 V at tt (the stage's PAD sense pass MSL), 2.17 V at ss_cold and 2.09 V at ss_hot (the stage's MN2 at the start of a fall), 2.12 V at ff_cold (one of the stage's PB-dip MIM capacitors) and 2.09 V at ff_hot (the non-overlap NOR). Since the detector comparators are clocked only while GO is high, they no longer appear among the worst devices.

The whole circuit's peak device voltage on the schematic (`signoff/schematic.toml`) is 1.85-2.14 V over the five corners (1.94 V at tt, 2.14 V at ff_cold on a PB-dip MIM capacitor) in that run. The skewed-corner rows are all met.

The drawn output stage (`signoff run signoff/output_stage.toml`) has zero DRC errors in the kit's KLayout deck and in Magic's rules and matches its schematic in netgen; its area is 44,864 um2. Its own row, the peak device voltage of the stage alone at codes 0 and 15 (`stage33`), gives 1.96-2.20 V on the extracted stage (2.16 V at tt, 2.20 V at ss_cold), so it is pending. The quiet-stage row (every leg off while PDAT and NDAT toggle) misses: PAD moves 3-1146 mV against 50 mV, from MN2's and MP2's idle current into a PAD that nothing holds. A planted layout fault (`tests/faults/layout_resistor_pitch.patch`, the bias resistors packed 1.0 um apart) is caught by DRC. The merged extracted netlist gives the same stage33 figures as Magic's own within 2 mV at tt.

With the stage first extracted the 3.3 V duty cycle at ss_cold was 60.5 %. A slow PAD-high sense, mended with an lvt PMOS, and N code maps moved two to three counts lower brought it to 53.1 %, and the 1.8 V mode from 56.1 to 52.3 % (52.3 % in both modes in this run, where the 3.3 V mode's P code at ss_cold is one step lower, see Calibration over the corners) (see `doc/failures.md`, "Duty with the stage extracted").

Every failing item is on `signoff/pending` with its figure and cause. The verdict is SIGNOFF OPEN.

### Calibration over the corners

With the codes held at the typical values (N 10, P 4) the 3.3 V edges span 0.57-2.01 V/ns over the corners, a spread of 3.53. Calibrated, they span 0.96-1.40 V/ns, a spread of 1.46 (`make spread` of 2026-12-25, schematic, recorded in `doc/spread.md`); in the sign-off run with the stage extracted the calibrated spread is 1.51, its slowest edge the rise at ss_cold, where the P code gives up a step. The counts (each ramp time in whole clock periods, plus the two synchroniser flops) and codes of the 3.3 V runs of the sign-off run are:

| corner | N count | N code | P count | P code |
|---|---|---|---|---|
| tt | 43 | 10 | 48 | 4 |
| ss_hot | 79 | 15 | 68 | 8 |
| ss_cold | 60 | 15 | 84 | 14 |
| ff_cold | 26 | 3 | 36 | 1 |
| ff_hot | 36 | 7 | 35 | 0 |

The maps were first fitted by `python3 -m pislew.codemap` from the corner counts and the stage's slew tables (`make tables`, `doc/slew_table.png`), aiming every corner at the slew that the fastest corner reaches at code 0 and the slowest at code 15. The N offsets were then set two to three counts lower, one N code more at most corners, because at ss_cold the P code saturates at 15 and the fall must come in to hold the duty cycle. The N ramp capacitor later moved from a PMOS capacitor on VDD to an NMOS capacitor on VSS, so that the N count follows VDD as the N legs do, and the N maps were refitted by `pislew.codemap.fit` to give every corner the N code that it had, except ss_cold, which now takes 15 instead of 14 (see `doc/failures.md`, "Duty at the supply crossings", attempt 3). The 1.8 V mode's N codes are 8, 15, 13, 3 and 6 in the order of the table. The N code follows temperature at the fast corners (3 at ff_cold, 7 at ff_hot).

In the 3.3 V mode the logic also trades P steps for a saturated N side. Every N leg is on from an N count of 54, and at VDD 1.62 V the slow corners count further (60 at ss_cold, 79 at ss_hot), where the fall cannot reach the aim however high VDDIO is. For every eight counts past 54 the P code gives up one step, so that at high VDDIO the rise does not run ahead of the fall. ss_cold therefore takes P code 14 instead of 15 and ss_hot 8 instead of 11 (`doc/failures.md`, "Duty at the high-VDDIO crossing with DATA toggling through calibration").

### Supply crossings

`make crossings` runs both modes at both supply crossings at every corner, and the 3.3 V mode once more at the high-VDDIO crossing with DATA sent from just after RESETn release (`benches/top33_busy.sp`), and writes `doc/crossings.md` (output stage extracted, run of 2026-12-25, 25 runs in about 30 minutes on four workers). Slew, duty cycle and bit errors hold at the tt, ss and ff corners, and at sf and -40 C the 3.3 V duty cycle fails the 44-56 % window at both crossings. At tt, ss and ff the 3.3 V duty cycle is 45.4-54.7 % (51.9-54.7 % with DATA toggling through calibration) and the 1.8 V one 47.7-55.7 %, the worst at ss_hot with low VDDIO and ff_cold with high VDDIO (3.3 V) and at ss_cold with high VDDIO (1.8 V). Three changes closed the crossings. The replica rail moves to VDDIO once the 1.8 V mode is decided, so that in that mode too the N path's early stages follow the P path's supply. And for the 3.3 V mode the N detector's ramp capacitor, once a PMOS capacitor to VDD that thinned with VDD, is now an NMOS capacitor to VSS, so the N count follows VDD as the N legs' drive does: at ff_cold with high VDDIO the N code is 9 instead of 5, and the duty cycle 54.6-54.7 % instead of 58.4 % (`doc/failures.md`, "Duty at the supply crossings"). And the P steps traded for a saturated N side keep the slow corners off the window's top when DATA toggles through calibration, which can lengthen the P ramp by a clock period and add a P step: at ss_hot with high VDDIO the duty cycle is 50.3-50.7 % (52.3 % with DATA toggling), where it was 55.6-55.8 % (56.7 %). The peak device voltage misses at every corner of both crossings (2.05-2.39 V, the worst at ss_hot with high VDDIO; 2.39 V there in the sign-off run too). The project keeps each crossing's duty cycle and peak voltage as rows at tt and at the worst corner of `make crossings`, and the high-VDDIO duty cycle, with DATA quiet and with DATA toggling through calibration, also at ss_hot.

## Commands

Run the whole circuit at typical in both modes and print its figures (a missed row is reported and the other mode still runs; only a run without figures stops it):

    make top

Pass the tests (this is what `.ci/run` calls; it builds the logic and the layout from source first):

    make test

`.ci/run` installs the Python packages in `requirements.txt`, checks that the tools are there, runs `make test` and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` and its own time. The project needs ngspice 45 with XSPICE, OSDI and `vlnggen`, Verilator, Icarus Verilog, OpenVAF, Magic, netgen and KLayout, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest, matplotlib and gdstk, and the sign-off command `signoff`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`.

Longer runs are make targets outside CI, with their results recorded in `doc/`: `make crossings` (25 whole-circuit runs), `make spread` (10 runs), `make tables` (the delay tables), `make records` (the model bench and a PRBS-7 record at each corner) and `make datasheet` (the datasheet's curves, from the last sign-off run in `build/signoff/pislew`, `doc/spread.md`, the runs of `make records` and five runs of the bias33 bench). `make layout` draws the output stage (`build/gds/output_stage.gds`, not committed), has `signoff extract` write Magic's netlist of it (through `signoff/parts/extract_stage.toml`) and merges that netlist's parallel fingers into `build/extracted/output_stage_merged.spice` (`pislew/parallel.py`), which the sign-off simulates.

| configuration | what it judges |
|---|---|
| `signoff/pislew.toml` | the locked limits and the project's rows: whole circuit in both modes at five corners and ten mismatch samples, the crossings at tt and at their worst corners (the high-VDDIO duty cycle also at ss_hot, with DATA quiet and toggling through calibration), VMID start-up and ripple, power-up in both orders, VREF missing, the model bench at five corners, the logic bench, and three planted faults |
| `signoff/schematic.toml` | the peak device voltage on the schematic at the five corners, and slew and duty of both modes at sf and fs at both temperature ends with VDD 1.62 V |
| `signoff/output_stage.toml` | the drawn stage: DRC, LVS, the stage's own peak device voltage and the quiet-stage bench, extracted, and the planted layout fault |

## Ports

| port | direction | level | function |
|---|---|---|---|
| DATA | in | 0..VDD | data, 200 Mb/s |
| RESETn | in | 0..VDD | low resets the logic; its rising edge starts calibration. It may rise only once VDD and VDDIO are both within range |
| CLK | in | 0..VDD | 100 MHz calibration clock |
| VREF | in | 0.90 V | detector reference, through 1 kohm |
| PAD | out | 0..VDDIO | to the pad ring (ESD clamps are the ring's) |
| READY | out | 0..VDD | high once the codes are latched and the legs settled; low after a calibration fault or a change of mode |
| VDD | supply | 1.62-1.98 V | core: logic, detectors, N side |
| VDDIO | supply | 2.97-3.63 V or 1.62-1.98 V | pad supply; the mode follows from it |
| VSS | supply | 0 V | ground |

## How it works

DATA is buffered, held low until BIAS_OK by a latch that opens only during a low bit (so the first pulse at PAD is a whole bit), and split by a transistor break-before-make stage into a P and an N request, with 171-395 ps of dead time over the corners and both supply crossings (`benches/nonoverlap.sp`, schematic). The P request is shifted into the VMID..VDDIO domain by a cross-coupled shifter referenced to VMID, and the P pre-driver runs on VDDIO - VMID. The N request passes an identical shifter and the early stages of the N pre-driver on a rail VREP (`cells/replica_rail.sp`), which is VMID in the 3.3 V mode and so equal to VDDIO - VMID within twice VMID's error, and VDDIO once the VDDIO detector has decided the 1.8 V mode (VDD until a mode is decided). Both paths' delays then follow the same supply at the crossings of VDD and VDDIO. The N pre-driver's last stage stays on VDD, so the N legs' gate level, which the N detector calibrates, does not change. Each pre-driver is a tapered inverter chain whose last stage gates the four compensation legs with their enables.

The output stage has one base leg and four legs of 1, 2, 4 and 8 units per side, all feeding one cascode a side (MP2 on the P side, MN2 on the N side). The P base is 80 um against a unit of 8.4 um (base plus every leg is 2.6 times the base), the N base 20 um against 1.6 um (2.2 times), sized from the delay tables so that the fast corners calibrate near codes 0-6 and the slow ones near 11-15. Every terminal pair must stay at or under 2.0 V at VDDIO = 3.63 V, so the cascode gates are not fixed. PB, MP2's gate, rests at VMID and is driven toward a replica level by a source follower whenever PAD is low; each P leg's own gate edge dips PB further through a pair of kit MIM capacitors in series sized with that leg, so the dip follows the enabled drive. An NMOS from VDDIO holds X up to about VMID - 0.1 V at rest. NB mirrors all of this from the VMID..VDDIO domain while PAD is high. The stage takes its mode from MODE33 through a small static translator into the VMID..VDDIO domain, and the 1.8 V-mode levels (PB at 0, NB at VDDIO) are taken only while MODE33 is low and VMID is near 0 V, so no mode that is still undecided can put VDDIO on MN2's gate. In 1.8 V mode VMID is near 0, the clamps are off and the cascodes are fully on.

Each PVT detector mirrors a replica of one leg's current into an NMOS ramp capacitor to VSS while GO is high, and a StrongARM comparator (`cells/comparator.sp`) compares the ramp with VREF on each rising CLK edge. The logic counts the cycles from GO to each trip. The comparators are clocked through a NAND gate only while GO is high, and GO low clears their output latches, so once the codes are latched they neither kick VREF nor draw switching current.

The VDDIO detector sets VMID to VDDIO/2 with a resistor divider buffered by a class-AB source-follower pair (open loop) and two 63 pF MOS capacitors, one to each rail, so a VDDIO ramp moves VMID by half. MODE33 compares VDDIO with VDD, never with VREF. The 1.8 V mode (VMID under 0.2 V) is taken only once VDDIO has stopped rising, which a comparator of a VDDIO tap against a 100 ns delayed copy tells, and BIAS_OK waits for the same. This holds for VDDIO ramps as fast as those of the benches (1 us in the bias benches, 200 ns in the power-up and whole-circuit benches). A slower ramp (one of 50 us fails) reads as still, so the 1.8 V mode is taken for part of the ramp, with VMID at 0 V and VREP on VDDIO, and BIAS_OK can rise before VDDIO is in range. The mode and bias still end right. HOLD, made from VDDIO alone, sits at VDDIO while VDD is absent and forces every P gate high in the P pre-driver.

A VREF monitor (`cells/vref_monitor.sp`) flags VREF under 0.46-0.58 V over the corners; the logic takes a ramp run without VREF as a calibration fault.
### The whole circuit at typical

![top33 at tt](doc/top33_tt.png)

The figure (and `doc/top18_tt.png`) shows the whole circuit at tt, drawn by `python3 -m pislew.plot_top` from the raw files of the clean-clone sign-off run of 2026-12-24, with the output stage extracted. In that run at tt the logic latches an N code of 10 and a P code of 4 (8 and 3 in the 1.8 V mode), READY rises 0.84 us after RESETn release (0.82 us in the 1.8 V mode), and PAD follows every bit with edges of 1.17-1.33 V/ns (3.3 V) and 1.01-1.04 V/ns (1.8 V).

## Model, long records and planted faults

`model/pislew_pad.va` (compiled by OpenVAF in `make model`) drives PAD as a current that the enabled legs set, through a lag chain for the pre-driver and the stage's output characteristic. The command bench `model` (`pislew/model_bench.py`) runs at every corner of the sign-off. It sweeps the stage, extracted and behind its pre-drivers, through every code of both sides in both modes in one run per mode (`pislew/tables.py`, `sweep_deck`), takes the model's parameters from that run and a DC sweep of PAD, and prints the largest slew difference over the 64 edges. In the sign-off run it was 2.0 % at tt and 1.1-8.1 % over the corners, and a corner takes 40-120 s on two threads. `make records` then carries a 1,016-bit PRBS-7 stream through the model at each corner's calibrated codes (`doc/records.md`, `doc/records_eye.png`): no bit is missed, and the eye is at least 4.79 ns wide (run of 2026-12-25).

The calibration logic goes through the stock OpenROAD flow by one script, `flow/run.sh` (`make flow`): Yosys with `read_slang`, then sky130hd at 100 MHz with the slow corner at ss_n40C_1v60 and the fast at ff_n40C_1v95, a 5 % derate and hold and setup margins. The command bench `flow` prints the route violations and the worst setup and hold slack of the two corners from the flow's own reports (`pislew/flow_report.py`, with `flow/corner_slack.tcl` adding each corner's worst slack to the final report). In the sign-off run routing was clean, the setup slack was 1.054 ns (slow corner) and the hold slack 0.121 ns (fast corner). The flow run of 2026-12-25 placed 663 cells (495 of logic, 94 of them flip-flops) in 5,869 um2 on a 120 x 120 um die in about 2 minutes on two cores. The count-to-code maps run in two register stages ahead of the fault choices and the P trade, because in one clock period they missed setup at the slow corner by 1.3-1.5 ns. The kit's libraries stop at 100 C and at 1.60 V and 1.95 V, so the logic is not timed at 125 C or at VDD 1.98 V.

Three planted faults sit beside the layout fault, each a patch under `tests/faults/` that signoff applies to a copy: the N pre-driver's 1x and 8x leg enables crossed (`model_slew` reads 45-51 %), the lower resistor of the VDDIO/2 reference drawn 12 um instead of 15 um (`vmid_error33` reads -118 to -170 mV, and BIAS_OK never rises at ff_hot), and a timed-out N ramp taking code 0 instead of every leg (`logic_bench` counts one failure). Those figures come from `signoff run signoff/pislew.toml --only faults` on this tree.

## Benches and measurements

The whole-circuit decks `benches/top33.sp` and `benches/top18.sp` set only the mode and include `benches/top_body.sp`, which sets DATA and includes what every whole-circuit deck shares, `benches/top_core.sp`: VDD ramps first and VDDIO follows, CLK starts at 0.35 us once both are up, RESETn is released at 0.4 us, and DATA, RESETn and CLK come through 200 ohm with 100 ps edges, VREF through 1 kohm. From 1.65 us DATA sends 24 mixed and 16 alternating bits at 200 Mb/s, then holds each level for 25 ns, into 5 ohm and 10 pF. `benches/top33_busy.sp` sends DATA instead from 0.42 us, just after RESETn release, so that the detectors time their ramps while PAD toggles on the base legs: a 40-bit block of five ones, five zeros, 16 alternating bits and 14 isolated bits, repeated, whose eighth copy (from 1.82 us) comes after READY at every corner and is measured, with no stress save list. `pislew/post_top.py` measures the raw file:

- slew at the capacitor between 20 and 80 % of the settled swing on every edge after READY, the settled levels being taken over the last 2 ns of the 25 ns runs, where PAD must move by less than 20 mV;
- duty cycle at VDDIO/2 over each whole period of the alternating stretch;
- bit errors: DATA read mid-slot against PAD at the end of the slot;
- power over seven whole periods, from both supplies;
- the ramp times from GO to each trip, from which the latched counts follow;
- the peak voltage across every terminal pair of every device of the IP from RESETn release on (`pislew/netlist.py`, with the `.save` lists that `make saves` generates), printed with the ten worst device, pair and time triples.

Decks that judge stress run under `.options method=gear`. Trapezoidal integration at `xtrtol=7` invented peaks of 0.2-0.3 V. We checked this once at ff_hot on the previous tree: gear with `xtrtol=7` gave 2.321 V and trapezoidal integration with the default trtol 2.375 V, with the same worst devices, and the gear run was the faster of the two. The decks also use KLU and a 1 ns step cap.

Block benches, each loaded by its next stage: `stage33.sp` and `stage18.sp` (the output stage behind its real pre-drivers at codes 0 and 15, sharing `stage_body.sp`), `quiet_stage.sp`, `predriver.sp`, `level_shifter.sp`, `nonoverlap.sp`, `comparator.sp`, `pvt_detector.sp`, `vref_monitor.sp`, `bias33.sp`, `bias18.sp`, `vmid_ripple.sp` and the power-up decks. `pislew/post_block.py` prints each block's worst device. `novref33.sp` runs the whole circuit with VREF at 0 V (`pislew/post_fault.py`); `hold33.sp` holds the legs at the typical codes for the uncompensated spread.

### Run time

The sign-off run holds 43 whole-circuit runs in `signoff/pislew.toml` (both modes at five corners and ten mismatch samples, nine runs at the supply crossings, three with DATA toggling through calibration, VREF missing), 10 power-up runs, 5 ripple runs, 10 VDDIO detector runs, the model bench at five corners, the logic bench, the flow and the three planted faults, which reuse the rows' runs where they can. `signoff/schematic.toml` holds 13 whole-circuit runs, and `signoff/output_stage.toml` ten extracted stage runs and the layout fault. `.ci/run` runs `signoff/pislew.toml` on every core that `nproc` reports, with the other two configurations beside it on two. Both whole-circuit configurations allow twice the bench time-outs (`patience = 2`), because a run takes half as long again when every core is busy. Clean-clone runs on eight cores took 2,083 s on 2026-12-24 once the model, the flow and the faults were in, 2,755 s and 2,384 s for two runs of this tree's design changes on the same day (the first ended on the logic bench case described in `doc/failures.md`, the second showed the overstress that the bleeder change mends), and 2,193 s (37 minutes) for the final run after the change to the VDDIO detector's bleeder. The run of this tree on 2026-12-25, with the P trade and the four more whole-circuit runs of the crossing rows (one at ff_cold and three with DATA toggling through calibration), took 2,791 s (47 minutes), green, with every configuration SIGNOFF OPEN. That is over the 30-minute aim. The difference between those runs was not traced, and earlier runs of one tree differed by a quarter with the machine's speed alone. A whole-circuit run at tt alone took 132 s, of which 100 s came before READY (one top33 run at tt, profiled): the calibration, with every analog block in transistors, is most of every run, and the 0.4 us of idle clocking between READY and the fixed start of the pattern at 1.65 us costs another 9 s. A bench that started the pattern on READY would need a second d_cosim instance for its bus master, and ngspice 45 crashes with two (`doc/failures.md`, "Benches"). Bringing CI under 30 minutes would mean judging fewer corners or samples in CI, which the project has not done.

## Files

| folder | contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE; `pislew.sp` is the top level |
| `model/` | the Verilog-A pad model |
| `rtl/` | calibration logic, its d_cosim wrappers and its bench |
| `benches/` | ngspice decks |
| `pislew/` | measurement code, delay tables, the model bench, code-map fitting, crossings, spread and record runs, datasheet plots |
| `layout/` | the gdstk script of the output stage |
| `signoff/` | the configurations, the locked limits, `pending` |
| `tests/` | pytest tests, `cases/` with inputs written here, `faults/` with the planted faults |
| `doc/` | design failures, review tables, recorded runs, plots |
