# Pislew

Pislew is a self-calibrating, slew-controlled output driver on SKY130 for the memory and sensor bus of an automotive microcontroller. It drives a 3.3 V or 1.8 V edge into 5 ohm and 10 pF at 200 Mb/s with 1.8 V thin-oxide devices only, stacked between VDDIO and a mid-rail bias VMID. After reset two PVT detectors time a ramp charged by a replica of one N leg and one P leg, and the calibration logic turns the two counts into 4-bit codes that switch binary-weighted compensation legs on beside each side's base leg. The technique follows the PVT-detector compensation of "A 2.5-GHz 2xVDD 16-nm FinFET digital output buffer with slew rate and duty cycle self-adjustment" (Lee, Su, Tolentino and Wang). There is no duty-cycle corrector: the pre-drivers are matched instead (see the datasheet notes below).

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

RESULTS_TABLE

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

DATA is buffered and split by a transistor break-before-make stage into a P and an N request, with 160-380 ps of dead time over the corners. The P request is shifted into the VMID..VDDIO domain by a cross-coupled shifter referenced to VMID; the N request passes an identical shifter tied to VSS and VDD, so both paths carry the same delay. Each pre-driver is a tapered inverter chain whose last stage gates the four compensation legs with their enables.

The output stage has one base leg and four legs of 1, 2, 4 and 8 units per side, all switching devices feeding one cascode a side (MP2 on the P side, MN2 on the N side). Every terminal pair must stay at or under 2.0 V at VDDIO = 3.63 V, so the cascode gates are not fixed. PB, MP2's gate, rests at VMID and drops toward a replica level near 0.8 V whenever PAD is low, held by a source follower; PG1's own falling edge pulls it further through two kit MIM capacitors in series, timed with the switch turning on. NB mirrors this from the VMID..VDDIO domain while PAD is high, and NDAT lifts it through a capacitor pair. Weak clamps engaged by PAD's level hold the middle nodes X and Y near VMID between edges. In 1.8 V mode VMID is near 0, the clamps are off and the cascodes are fully on.

The VDDIO detector sets VMID to VDDIO/2 with a resistor divider buffered by a push-pull source-follower pair (open loop) and 100 pF of MOS decoupling. MODE33 compares VDDIO with VDD (it rises above about 1.39 x VDD), never with VREF. In 1.8 V mode VMID is pulled below 0.2 V.

Each PVT detector holds a MOS ramp capacitor at 0 V while GO is low. When GO rises the current of a scaled replica leg (an N stack with its gates at VDD; a P stack between VDDIO and VMID, so the P code sees VDDIO - VMID as the legs do) is mirrored into it, and a clocked StrongARM comparator flags the first CLK edge after the ramp passes VREF. Ramp times run from 0.34 to 0.90 us over the corners (block runs, schematic).

The logic (`rtl/pislew_ctrl.sv`) synchronises RESETn, waits for BIAS_OK, raises GO and counts CLK cycles until each trip. A count maps linearly to a code: a long ramp means weak silicon and turns more legs on. A count under 16 (comparator stuck high, VREF missing) is a calibration fault, which takes the middle code and keeps READY low. A side that does not trip within 128 counts takes all legs. A change of MODE33 starts calibration again and keeps READY low until the next reset, because a code taken while VDDIO still ramps cannot be trusted. The logic runs inside ngspice through d_cosim, built from source by Verilator (`make logic`). Every bridge input is also loaded by a kit inverter and every bridge output drives a kit `sky130_fd_sc_hd__buf_2`, so no ideal element sits between analog nets; the bridges' delays are set explicitly.

WALKTHROUGH

## Benches and measurements

The whole-circuit benches `benches/top33.sp` and `benches/top18.sp` ramp VDD and then VDDIO, release RESETn at 0.4 us, and drive DATA, RESETn and CLK through 200 ohm with 100 ps edges and VREF through 1 kohm. After calibration DATA sends 24 mixed bits and 16 alternating bits at 200 Mb/s into 5 ohm and 10 pF. The deck writes its raw file and `pislew/post_top.py` measures it:

- slew at the capacitor between 20 and 80% of the settled swing, on every edge after READY (the slowest and the fastest edge are both judged);
- duty cycle at VDDIO/2 over each whole period of the alternating stretch (lowest and highest);
- bit errors: DATA read mid-slot against PAD read at the end of the slot, on every bit after READY;
- power over seven whole periods of the alternating stretch, from both supplies;
- peak voltage across every terminal pair of every device of the IP from RESETn release on, from the run's own flattened netlist (`pislew/netlist.py`). The kit's MOS models carry three body nodes each, so `make saves` writes the `.save` list of all device terminals (`pislew/savelist.py`, a generator; its output is not committed).

The block benches (`benches/output_stage.sp`, `level_shifter.sp`, `predriver.sp`, `nonoverlap.sp`, `comparator.sp`, `pvt_detector.sp`, `bias33.sp`, `bias18.sp`) load each block with its next stage or a stated estimate. The device list inside the output-stage benches is generated by `benches/output_stage_devices.py`.

RUNTIME

## Files

| folder | contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE; `pislew.sp` is the top level |
| `rtl/` | calibration logic and its d_cosim wrapper |
| `benches/` | ngspice decks |
| `pislew/` | measurement code |
| `signoff/` | the sign-off configuration, the locked limits, `pending` |
| `tests/` | pytest tests, `cases/` with inputs written here |
| `docs/` | design failures, the review table |
| `doc/` | the design review of the plan |
