# Design failures

Each entry is a failure met while designing, with its cause and the fix taken. Figures are from schematic simulations at the corner named.

## Output stage

**Disabled legs conducted through their cascodes.** The first cut had one cascode per leg under a shared dynamic gate PB. Dipped to 0.36 V, PB turned on the cascodes of disabled legs too, X2 fell to 1.31 V and the X clamp drove PAD through them. Cause: a dynamic gate shared by legs that do not conduct. Fix: one shared cascode per side, fed by all five switches.

**Stale bias rail after power-up.** The PB low rail PBL sat at 1.8 V long after VDDIO was up. Cause: a 3 pF reservoir on about 10 uA of bias settles in 360 ns. Fix: about 100 uA of bias.

**PB switch too weak.** An NMOS switch from PB to PBL (about 0.8 V) with its gate at VDD lost its overdrive to body effect, and PB barely moved. Fix: a PMOS switch gated by NDAT.

**Dip chain too slow.** A three-gate chain (then one OAI21) from NDAT to the PB driver took about 130 ps, so PB had not moved when PG1 fell. Fix: NDAT gates the switch directly (still not enough, see the next entry).

**Start-of-edge overstress (open).** At tt in 3.3 V mode X overshoots to 2.9 V while PAD is still low, and MN2 sees 2.13 V at the start of each fall. Cause: the cascode gate cannot move within the dead time, and X lifts PB through MP2's gate-source capacitance (about 1 pF) as MP1 turns on. Dipping PB earlier lets MP2 drag X down below the window at 3.63 V. Being worked: a dip timed with PG1 (capacitive coupling or a triggered replica current).

## Level shifter

**Stuck in the replica and 1.8 V modes.** The latch node held at 0.89 V because the VMID-side latch NMOS was too strong for the PMOS latch at 1.8 V. Fix: long-channel latch NMOS (0.42/1 um) and an extra pull-down path gated at max(VDD, VMID).

**Slow fall in 3.3 V mode (2.2 ns).** A PMOS cascode with its gate at VMID pulls the latch node only to VMID + |Vtp|, right at the latch's trip point, so the latch resolved slowly. Partly fixed with lvt cascode and latch devices and a timed assist pair, which brought it to 505 ps at tt. Still above the 400 ps budget.

**Overstress on its own edges (2.3-2.56 V).** A strong input device let the stack's lower node collapse while the latch node was still high, and the middle node collapsed before the latch brought its node down to VMID. Partly fixed with a weak input device and a wide middle device, which brought it to 2.13 V at tt. Still open.

**Capacitively kicked shifter abandoned.** A second design kicked a VMID-referenced pull-down through a 72 fF kit MIM capacitor on each edge and kept only a weak DC path for state. It was faster at tt (278/481 ps) but did not toggle at ss_hot or at the crossing VDD 1.62 V with VDDIO 3.63 V, because the kick reaches only about VDD minus the Miller dip, which is not enough when VDD is at or below VMID. Miller glitches on the plate drivers also took core devices to 2.25 V at VDD 1.98 V. The first design was kept. The lesson for the next attempt: cut the latch pull-up during the kick rather than trade sizes, and rest the kicked gate above VMID.

**Core devices at VDD 1.98 V have 20 mV of headroom.** Any Miller glitch of a few tens of millivolts above VDD or below VSS on a 0..VDD node takes a core device over 2.0 V at the fast corners. This applies to the non-overlap and the N pre-driver as much as to the shifter, and has to be closed with the corners.

## Non-overlap and pre-drivers

**Dead time at the edge of the window.** At ff_cold the dead time was 151 ps with L = 0.15 um delay chains, and the real shifter load is lighter than first estimated. Fix: chain L = 0.2 um.

**Slow PG1 and P-to-N mismatch.** PG1's rising edge took 418 ps with a 24 um PMOS (fix: 32 um), and the P and N pre-drivers differed by 138 ps (fix: L = 0.25 um in stages 2-3 of the N chain).

## Benches

**Negative delays.** A `meas ... rise=2` counted a crossing during the supply ramp. Fix: every measure is windowed with `td=`.
