# Design failures

Each entry is a failure met while designing, with its cause and the fix taken. Figures are from schematic simulations at the corner named.

## Output stage

**Disabled legs conducted through their cascodes.** The first cut had one cascode per leg under a shared dynamic gate PB. Dipped to 0.36 V, PB turned on the cascodes of disabled legs too, X2 fell to 1.31 V and the X clamp drove PAD through them. Cause: a dynamic gate shared by legs that do not conduct. Fix: one shared cascode per side, fed by all five switches.

**Stale bias rail after power-up.** The PB low rail PBL sat at 1.8 V long after VDDIO was up. Cause: a 3 pF reservoir on about 10 uA of bias settles in 360 ns. Fix: about 100 uA of bias.

**PB switch too weak.** An NMOS switch from PB to PBL (about 0.8 V) with its gate at VDD lost its overdrive to body effect, and PB barely moved. Fix: a PMOS switch gated by NDAT.

**Dip chain too slow.** A three-gate chain (then one OAI21) from NDAT to the PB driver took about 130 ps, so PB had not moved when PG1 fell. Fix: NDAT gates the switch directly (still not enough, see the next entry).

**Start-of-edge overstress.** With PB switched by the data, X overshot to 2.9 V while PAD was still low (tt, 3.3 V mode), and MN2 saw 2.13 V at the start of each fall. Cause: the cascode gate could not move within the dead time, and X lifted PB through MP2's gate-source capacitance (about 1.5 pF) as MP1 turned on. Dipping PB earlier let MP2 drag X below the window. Fix: PB and NB now follow PAD's level only, each held by a source follower biased from a replica chain, and PG1's own falling edge dips PB through two kit MIM capacitors in series (NDAT lifts NB the same way). The stage's worst pair at tt fell to 1.95 V. Still over 2.0 V at ff_cold (2.25 V) and ss_hot (2.06 V).

**PB switch without overdrive.** A PMOS switch onto the low rail had only about 0.3 V of overdrive, so PB was in effect floating. Fix: a PMOS source follower with a replica chain.

**Slow follower tail and a costly PB reservoir.** Discharging PB from VMID through the follower left an exponential tail, so PB still sat 0.2 V high at the next edge, and a 3.4 pF reservoir on PB cost about 350 uA of VMID current a cycle. Fix: more follower current, the reservoir replaced by the coupling pair.

**Replica blind to DIBL.** A replica biased at Vds about Vsg ignores DIBL, and MP2 leaked 760 uA at rest at ff_cold. Fix: the follower runs at three times the replica's density.

**Slow bias chain.** Bias-chain capacitors of 0.9 pF charged by 3-8 uA never settled in the bench (NBH sat 0.15 V high). Fix: 0.2 pF capacitors and a 60 ns pre-roll in the bench.

**One capacitor across the data swing.** Coupling through a single capacitor would put 2.6 V across it. Fix: two MIM capacitors in series with a resistor-biased middle node.

**Dip timed from the wrong signal.** Coupling from PDAT led PG1 by about 60 ps and dragged X down to 2.12 V below VDDIO; coupling from NG1 over-lifted NB (MN2 2.08 V). Fix: PB's dip from PG1 itself, NB's lift from NDAT through about 200 ohm.

**Shared coupling node.** One coupling node for all legs put 2.17 V across the capacitors of disabled legs. Fix: the base leg alone is coupled.

**Clamp against the switch.** A 6 um X clamp held X at code 0 but fought MP1 on every rising edge, pushing 300-500 uA into VMID and slowing the rise to 1.2 V/ns. Fix: 3/0.15 um.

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

**Settled swing taken mid-edge.** The whole-circuit post script took PAD's settled levels at the ends of 5 ns slots, where PAD was still moving at the slow corners, so the 20 % and 80 % levels moved with the edge they were to judge. Fix: the pattern now opens with 25 ns at each level, and the levels are taken over the last 2 ns of those runs, where PAD must move less than 20 mV or the run fails.

**Stress peaks from the integrator.** Trapezoidal integration at `xtrtol=7` gave 2.59 V on the X clamp's enable at ff_hot. Fix: stress-judging decks run under `method=gear`. Checked once at ff_hot on the landed tree: gear with `xtrtol=7` gives 2.321 V, trapezoidal with the default trtol 2.375 V, with the same worst devices (the P detector's comparator, drain to bulk); the gear run took 5.0 minutes for its three runs, the default-trtol one 7.2.

## Comparator and PVT detectors

**Kickback into VREF.** The first decision was 20 mV wrong because the input pair's gate coupling disturbed VREF's 1 kohm source, which had no capacitance on it. Fix: a MOS filter capacitor on VREF inside each detector, matched to the ramp node.

**Hysteresis of 4.2 mV.** The SR NAND latch loaded the StrongARM outputs with state-dependent capacitance. Fix: equal inverters, then a NOR SR latch.

**Starved N replica.** The replica's drain sat at 0.48 V because pfet_01v8 at L of 0.5 um and more has a |Vth| of 1.1-1.5 V (reverse short-channel effect), so the mirror diode needed 1.3 V. Fix: pfet_01v8_lvt mirrors at L = 1 um.

**Ramp spread of 3.15x.** With an NMOS ramp capacitor the N ramp ran from 0.34 to 1.06 us over the corners. Fix: a PMOS capacitor to VDD, which thins at low VDD and high |Vtp|, for a spread of 2.4x.

**Cascode-limited P replica.** With MP2's gate at VMID the P replica's spread was 4.5x and depended on VDD. Fix: MP2's gate one Vgs below VMID, as the stage biases it mid-edge, and an NMOS ramp capacitor, for 2.5x.

**P detector slow in 1.8 V mode.** Stack headroom made it 1.5x slower. Fix: a mode switch taken from VMID adds 40% mirror current.

## VDDIO detector

**Clamp leakage.** lvt diodes in the clamp conducted at 1.65 V in 3.3 V mode (M 28 mV high, quiescent 1.9 mA). Fix: regular-threshold diodes. Still high at ff.

**Class-AB current.** DIBL at the followers' 1.7 V drain-source voltage gave 4-5x the intended current ratio (2.7 mA). Fix: bias diodes four times wider. Still 2.4 mA at ff against the 1 mA budget.

**Overshoot after MODE33.** VMID reached 1.94 V after MODE33 rose, because the PMOS follower's gate coupling lifted VP, which had only a 2 uA pull-down. Fix: 8 pF on VP.

**BIAS_OK in 1.8 V mode.** It never rose (inverted polarity), and once fixed it rose with VDDIO absent. Fix: the right polarity and a VDDIO-present term.

**Sink against clamp (open).** A weak sink on the divider left VMID at 0.42 V in 1.8 V mode; a strong one lets VDDIO - VMID reach 2.2 V in the gap before MODE33 rises. A passive diode clamp cannot both stay off at VDDIO/2 (ff) and lift VMID by 1.9 V (ss_cold). Next: an active clamp that the 1.8 V mode switches off.

**Benches.** The GO inverter crossed VDD/2 during the VDD ramp, so the GO time read as zero. Fix: GO is timed from after the supplies are up.

## VREF monitor

**Threshold too close to VREF.** The first monitor, a long 1/1 um NMOS on VREF against a 1 uA PMOS load, flagged VREF as missing below 0.64-0.73 V over the corners, only 0.17 V under the 0.9 V reference at ss_cold. Fix: a 2/0.5 um lvt NMOS, which trips at 0.46-0.58 V (`benches/vref_monitor.sp`, five corners, schematic), under the ramp comparators' own trip level.

## Layout

**li enclosure of licon.** The first drawn transistor failed li.5 in both decks: the li strips ended flush with the licon arrays. Fix: li runs 0.08 um past the first and last licon of each strip and bar.

**Implant notches between blocks.** Legs drawn as separate blocks 0.6 um apart left p+ implant gaps of 0.35 um (psdm.1, 0.38 um). Fix: one implant over each row of blocks.

**Latch-up spacing.** A 45 um row of P switches with n taps only at its ends failed LU.3 (p-diffusion within 15 um of an n tap). Fix: a tap strip along each row's source bar, merged with it in met1.

**Single-finger gates.** A one-finger device's poly bar was only 0.15 um long, too short for its li (li.1), so its gate was left open and LVS lost it. Fix: the gate bar spans the whole device.

## Whole circuit

**Each deck simulated twice.** In batch mode ngspice ran the `.tran` line again after the control block's `run`, doubling every whole-circuit run. Fix: the control block ends with `quit`.

**Too slow for the corner runs.** The first whole-circuit run took over 10 minutes at tt: a 20 ps step cap over 2 us, the sparse solver, and the trtol of 1 that ngspice sets when XSPICE devices are present. Fix: KLU, `xtrtol=7` (the analog default) and a 1 ns step cap, which the truncation-error control still refines on every edge; 90 s at ss_hot.

**Duty at the low-VDDIO crossing (open).** With VDD 1.98 V and VDDIO 2.97 V at tt the duty cycle is 42.7%, and 40.6% at ss_cold: the N path, on VDD, runs faster than the P path, on VDDIO - VMID, as the second review of the plan predicted. The fix it suggests, a rail equal to VDDIO - VMID for the N shifter and pre-driver, is the next step.

**No calibration at ss_cold with VDD 1.62 V and VDDIO 3.63 V (open).** In an exploratory run at that crossing READY never rose. Not yet traced; it is outside the locked corners but inside the specification's ranges.

**BIAS_OK pulses during the VDDIO ramp (open).** In the whole-circuit run at tt BIAS_OK is high from 0.21 to 0.29 us, while VDDIO is still ramping and VMID is not settled, then low until 0.55 us. It does no harm while RESETn is held low through the ramp, which the port table requires, but the detector should hold it low until VMID has settled.

**1.8 V mode too fast at ff_cold, 3.3 V duty low at ss_cold.** The first sign-off run gave a 1.8 V fall slew of 1.59 V/ns at ff_cold (base leg alone) and a 3.3 V duty cycle of 43.5% at ss_cold, where every P leg was on and the rise was still slow. Fix: the N base leg from 23 to 21 units and the P compensation unit from 5 to 6.5 um; the fall is now 1.40 V/ns and the duty 46.5%.

**Codes misread by the measurement.** The first whole-circuit figures gave both codes as 15 at tt: the post script summed every enable bit's weight whether the bit was high or not. Fix: only high bits count, and a test on a synthetic run with codes 5 and 10 now covers it. The enables themselves were right (N 4, P 2).
