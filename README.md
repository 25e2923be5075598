# Pislew

Pislew is a self-calibrating, slew-controlled output driver on SKY130 for the memory and sensor bus of an automotive microcontroller. It drives a 3.3 V or 1.8 V edge into 5 ohm and 10 pF at 200 Mb/s with 1.8 V thin-oxide devices only, stacked between VDDIO and a mid-rail bias VMID. After reset two PVT detectors time a ramp charged by a replica of one N leg and one P leg, and the calibration logic turns the two counts into 4-bit codes that switch binary-weighted compensation legs on beside each side's base leg. The technique follows the PVT-detector compensation of "A 2.5-GHz 2xVDD 16-nm FinFET digital output buffer with slew rate and duty cycle self-adjustment" (Lee, Su, Tolentino and Wang). There is no duty-cycle corrector (see the datasheet notes below).

```
 DATA -> input buffer -> nonoverlap -+- DP0 -> level_shifter -------> predriver_p -> PG1..5, PDAT -+
                                     |        (VDD to VMID..VDDIO)   (VMID..VDDIO)                  +-> output_stage -> PAD
                                     +- DN0 -> level_shifter -------> predriver_n -> NG1..5, NDAT -+   (base + 4 binary legs a side,
                                              (delay replica)         (0..VDD)                          one cascode a side, dynamic bias)
 VDDIO, VDD -> vddio_detector -> VMID (+100 pF), MODE33, BIAS_OK
 GO, CLK, VREF -> pvt_detector_n (replica N leg) -> NTRIP -+
 GO, CLK, VREF -> pvt_detector_p (replica P leg) -> PTRIP -+-> calibration logic (SystemVerilog in d_cosim) -> EN_N[3:0], EN_P[3:0] (level-shifted), GO, READY
 RESETn, MODE33, BIAS_OK ----------------------------------+
```

## Results

All figures below come from one sign-off run of this tree, `signoff run signoff/pislew.toml` (signoff 1.6c, 2026-12-22), on the schematic with wire estimates: no block is drawn yet, so nothing here is extracted. "Worst" is the worst value over the five locked corners (or the mismatch samples), and "where" names it.

| row | limit | tt | worst | where | status |
|---|---|---|---|---|---|
| slew, 3.3 V mode, rise | 0.8-2.4 V/ns | 1.28-1.31 | 0.997 / 1.854 | ss_cold / ff_hot | met |
| slew, 3.3 V mode, fall | 0.8-2.4 V/ns | 1.22 | 1.083 | ff_hot | met |
| slew, 1.8 V mode, rise | 0.5-1.5 V/ns | 1.06-1.09 | 1.424 | ff_cold | met |
| slew, 1.8 V mode, fall | 0.5-1.5 V/ns | 1.06-1.07 | 1.399 | ff_cold | met |
| duty, 3.3 V mode | 44-56 % | 49.6-50.0 | 55.03 | ff_hot | met |
| duty, 1.8 V mode | 44-56 % | 48.5 | 48.02 | ss_hot | met |
| slew and duty, mismatch run (10 samples, both modes) | as above | | 1.056 V/ns, 47.6 % (3.3 V) | samples 6, 3 | met |
| peak device voltage, 3.3 V mode | at most 2.0 V | 2.147 | 2.592 | ff_hot | missed, pending |
| RESETn release to READY, 3.3 V / 1.8 V | at most 2 us | 0.77 / 0.63 | 1.19 / 0.95 | ss_hot / ss_cold | met |
| power, 3.3 V mode | at most 30 mW | 17.1 | | tt only | met |
| bit errors, both modes, every corner | 0 | 0 | 0 | | met |
| VMID start-up, 3.3 V mode | at most 1 us | 0.23 | 0.43 | ss_hot | met |
| VMID start-up, 1.8 V mode | at most 1 us | 0 | 2.8 | ff_hot | missed, pending |
| model against transistors | at most 10 % | | | | not built, pending |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | met |
| flow: route violations, setup and hold slack | 0, at least 0 | | | | not built, pending |
| stretch: fastest over slowest 3.3 V edge | at most 2.0 | | 1.86 | | met (printed, gates nothing) |

The project's own rows, from the same run:

| row | limit | tt | worst | where | status |
|---|---|---|---|---|---|
| cascode drain junction forward bias | at most 0.4 V | 0.001 | 0.014 | ff_hot | met |
| duty, VDD 1.98 V with VDDIO 2.97 V | 44-56 % | 44.4 | | tt only | met |
| duty, VDD 1.62 V with VDDIO 3.63 V | 44-56 % | 56.9 | | tt only | missed, pending |
| peak device voltage, VDD 1.62 V with VDDIO 3.63 V | at most 2.0 V | 2.29 | | tt only | missed, pending |
| VMID outside [VDDIO - 1.9, 1.9] V on the ramp | at most 0 V | 0.31 | 0.58 | ff_cold | missed, pending |
| VMID - VDDIO/2 | within 30 mV | -1.1 | -54.6 | ff_cold | missed, pending |
| VDDIO detector quiescent current | at most 1 mA | 0.81 | 2.42 | ff_hot | missed, pending |

The sign-off verdict is SIGNOFF OPEN: every failing item is on `signoff/pending`, which also lists the parts of the specification not built yet (the model, the logic's flow, the layout, the planted faults, and the rules from the second review of the plan that wait for those parts).

## Commands

Run the whole circuit at typical in both modes and print its figures:

    make top

Pass the tests (this is what `.ci/run` calls; it builds the logic from source first):

    make test

Both commands install nothing themselves beyond the build: `.ci/run` installs the Python packages in `requirements.txt` and checks that the tools are there. The project needs ngspice 45 with XSPICE and `vlnggen`, Verilator, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest, matplotlib and gdstk, and the sign-off command `signoff`. Sign-off is `signoff run signoff/pislew.toml`; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which CI prints.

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

DATA is buffered and split by a transistor break-before-make stage into a P and an N request, with 160-380 ps of dead time over the corners (`benches/nonoverlap.sp`, schematic). The P request is shifted into the VMID..VDDIO domain by a cross-coupled shifter referenced to VMID; the N request passes an identical shifter tied to VSS and VDD, so both paths carry the same delay. Each pre-driver is a tapered inverter chain whose last stage gates the four compensation legs with their enables.

The output stage has one base leg and four legs of 1, 2, 4 and 8 units per side, all switching devices feeding one cascode a side (MP2 on the P side, MN2 on the N side). Every terminal pair must stay at or under 2.0 V at VDDIO = 3.63 V, so the cascode gates are not fixed. PB, MP2's gate, rests at VMID and drops toward a replica level near 0.8 V whenever PAD is low, held by a source follower; PG1's own falling edge pulls it further through two kit MIM capacitors in series, timed with the switch turning on. NB mirrors this from the VMID..VDDIO domain while PAD is high, and NDAT lifts it through a capacitor pair. Weak clamps engaged by PAD's level hold the middle nodes X and Y near VMID between edges. In 1.8 V mode VMID is near 0, the clamps are off and the cascodes are fully on.

The VDDIO detector sets VMID to VDDIO/2 with a resistor divider buffered by a push-pull source-follower pair (open loop) and 100 pF of MOS decoupling. MODE33 compares VDDIO with VDD (it rises above about 1.39 x VDD), never with VREF. In 1.8 V mode VMID is pulled below 0.2 V.

Each PVT detector holds a MOS ramp capacitor at 0 V while GO is low. When GO rises the current of a scaled replica leg (an N stack with its gates at VDD; a P stack between VDDIO and VMID, so the P code sees VDDIO - VMID as the legs do) is mirrored into it, and a clocked StrongARM comparator flags the first CLK edge after the ramp passes VREF. Ramp times run from 0.34 to 0.90 us over the five corners (`benches/pvt_detector.sp`, schematic, run while designing the detectors).

The logic (`rtl/pislew_ctrl.sv`) synchronises RESETn, waits for BIAS_OK, raises GO and counts CLK cycles until each trip. A count maps linearly to a code: a long ramp means weak silicon and turns more legs on. A count under 16 (comparator stuck high, VREF missing) is a calibration fault, which takes the middle code and keeps READY low. A side that does not trip within 128 counts takes all legs. A change of MODE33 starts calibration again and keeps READY low until the next reset, because a code taken while VDDIO still ramps cannot be trusted. The logic runs inside ngspice through d_cosim, built from source by Verilator (`make logic`). Every bridge input is also loaded by a kit inverter and every bridge output drives a kit `sky130_fd_sc_hd__buf_2`, so no ideal element sits between analog nets; the bridges' delays are set explicitly.

### The whole circuit at typical

![top33 at tt](doc/top33_tt.png)

The figure shows the 3.3 V run at tt from the sign-off run above (schematic); `doc/top18_tt.png` is the 1.8 V run. VDD ramps first, VDDIO follows from 0.1 to 0.3 us, and VMID settles at 1.62 V (0.15 V in the 1.8 V mode). RESETn is released at 0.40 us, BIAS_OK is seen and GO rises at 0.58 us. PTRIP rises at 1.03 us and NTRIP at 1.07 us, the logic latches an N code of 4 and a P code of 2 at 1.11 us, and READY rises at 1.17 us, 0.77 us after the release (0.63 us in the 1.8 V mode, with the same codes). The codes set the enables of legs 4 (N) and 3 (P): after READY, NG1 and NG4 toggle with the data while NG2, NG3 and NG5 stay still, and PG1 and PG3 toggle while PG2, PG4 and PG5 stay still (30 crossings each in the 40-bit pattern). PAD follows DATA on every one of the 40 bits in both modes, with edges of 1.22-1.31 V/ns (3.3 V) and 1.06-1.09 V/ns (1.8 V).

The peak device voltage at tt is 2.147 V, which misses the 2.0 V limit. The worst device is a cascode of the data level shifter (gate to source); the output stage itself peaks at 2.02 V (a clamp driver, drain to gate), and core devices such as the comparators' and the kit inverters' reach 2.0-2.1 V because VDD at 1.8-1.98 V leaves almost no room for a glitch. At ff_hot the peak is 2.59 V. Closing the stress is the next step, together with the corners of the VDDIO detector and the count-to-code map, which is still a straight line through guessed points (offset 44 counts, 0.5 code per count).

## Datasheet notes

**No duty-cycle corrector.** At 200 Mb/s the 44-56% window allows 0.6 ns of difference between the rise and fall propagation delays, and the design spends it by matching rather than correcting: the N path carries a replica of the P path's level shifter, the two pre-drivers are matched within 30 ps at tt (61 ps at ss_hot), the non-overlap dead time is equal on both edges within 40 ps at the five corners (`benches/predriver.sp` and `benches/nonoverlap.sp`, schematic, run while designing those blocks, with the output stage's gate loads then estimated), and the binary legs step the drive by 8% or less, so the P and N codes can leave the edges apart by at most half a step. An analog corrector would add a feedback loop whose stability and start-up must be shown at every corner, and its integrator would settle over many bits, well after READY. It is planned together with closed-loop slew feedback. The schematic runs give 46.5-55.0% (3.3 V) and 48.0-51.3% (1.8 V) over the corners; the supply crossings are the open cases.

**Slew spread.** The compensated 3.3 V edges span 1.00-1.85 V/ns over the corners, a spread of 1.86. The uncompensated spread (base legs only at every corner) is not measured yet; it stands on the pending list.

## Benches and measurements

The whole-circuit benches `benches/top33.sp` and `benches/top18.sp` ramp VDD and then VDDIO, release RESETn at 0.4 us, and drive DATA, RESETn and CLK through 200 ohm with 100 ps edges and VREF through 1 kohm. After calibration DATA sends 24 mixed bits and 16 alternating bits at 200 Mb/s into 5 ohm and 10 pF. The deck writes its raw file and `pislew/post_top.py` measures it:

- slew at the capacitor between 20 and 80% of the settled swing, on every edge after READY (the slowest and the fastest edge are both judged);
- duty cycle at VDDIO/2 over each whole period of the alternating stretch (lowest and highest);
- bit errors: DATA read mid-slot against PAD read at the end of the slot, on every bit after READY;
- power over seven whole periods of the alternating stretch, from both supplies;
- peak voltage across every terminal pair of every device of the IP from RESETn release on, from the run's own flattened netlist (`pislew/netlist.py`). The kit's MOS models carry three body nodes each, so `make saves` writes the `.save` list of all device terminals (`pislew/savelist.py`, a generator; its output is not committed).

The block benches (`benches/output_stage.sp`, `level_shifter.sp`, `predriver.sp`, `nonoverlap.sp`, `comparator.sp`, `pvt_detector.sp`, `bias33.sp`, `bias18.sp`) load each block with its next stage or a stated estimate. The device list inside the output-stage benches is generated by `benches/output_stage_devices.py`. The block benches are not part of the sign-off configuration and CI does not run them; they were run while designing, at tt and at the corners that `doc/failures.md` names, so no block row is claimed here.

### Run time

One whole-circuit run (top33) takes 90 s at ss_hot on one thread, including its post script (`signoff sim signoff/pislew.toml top33 --corner ss_hot --samples 0`, 2026-12-22), and about 100 s at tt. The decks use KLU, the analog trtol (`xtrtol=7`, since ngspice drops trtol to 1 when XSPICE devices are present) and a 1 ns step cap, and end their control block with `quit` so that batch mode does not run the analysis twice. The whole sign-off run holds 32 whole-circuit runs (top33 and top18 at five corners and ten mismatch samples each, and top33 at two supply crossings), ten VDDIO detector runs and the logic bench; it took 9.6 minutes on 8 cores. `.ci/run` prints its own time.

## Files

| folder | contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE; `pislew.sp` is the top level |
| `rtl/` | calibration logic and its d_cosim wrapper |
| `benches/` | ngspice decks |
| `pislew/` | measurement code |
| `signoff/` | the sign-off configuration, the locked limits, `pending` |
| `tests/` | pytest tests, `cases/` with inputs written here |
| `doc/` | design failures, review tables, plots |
