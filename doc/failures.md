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

**Mode decided inside the stage.** The stage compared VDD with VMID (MMB) to find its own mode. At VDD 1.98 V with VDDIO 2.97 V the slow VMID left VDD - VMID at 0.5-0.6 V, the stage took the 1.8 V mode and held NB at VDDIO while Y sat at 0 (MN2 gate-source 2.95 V). Fix: the stage's mode comes from MODE33, through a level shifter inside the stage, and the 1.8 V mode is taken only while VMID is also near 0, so a VMID that already follows VDDIO/2 on the ramp keeps the 3.3 V protections on. HOLD forces the 3.3 V side of the high domain while VDD is absent, because the shifter then holds no level.

**Floating node in the mode NOR.** The series node of the new NOR floated to 2.15 V once MODE33 had kicked it and both PMOS were off (stage33, ff_cold, schematic), 2.15 V against M18L. Fix: a 1 uA bleeder to VDD on that node, and 2 um pull-downs on M18L against MPBS3's coupling.

**Leg range too narrow (review finding A8).** The slew tables (`pislew/tables.py`, five corners, both modes, schematic) give slew nearly proportional to the enabled width, 2.85x apart between ff_hot and ss_cold on the P side and 2.4x between ff_cold and ss_hot on the N side. Two limits bind: the 1.8 V mode at the fast corners (P at most about 108 um and N about 30 um for 1.5 V/ns) and the 3.3 V mode at the slow corners (P at least 141 um and N 34 um for 0.8 V/ns). Fix: P base 80 um with 8.4 um units (2.6x range), N base 20 um with 1.6 um units (2.2x).

**One coupling pair per leg.** The fixed PB dip of the base leg dragged X at code 0. With a pair per leg sized at 2.1 fF of series coupling per um of switch, the dip ran ahead of the switch: PG's 100 ps fall pulled PB down 0.4 V before the legs conducted, and at code 15 X fell to 1.26 V (VDDIO - X 2.04 V, stage33, tt). Cut to 1.4 fF per um; still 2.16 V at ff_cold, code 15 (open, below).

**PB not down before a 200 Mb/s rise (open).** With the base leg alone the fall is slow (0.79 V/ns at tt), PAD passes the PAD-low sense only about 1 ns before the next rise, and PB is still near VMID when the legs turn on. MP2 then conducts late and X reaches 2.28 V while PAD is at 0.04 V (X - PAD 2.24 V, stage33, tt, code 0). Attempt 1: sense inverter trip raised from about 0.4 V to 0.8 V and the PB enable chain made 3x stronger; ENL now rises about 1 ns earlier, but the follower takes PB only from 1.65 to 1.30 V by the rise, and X - PAD is still 2.24 V at tt. The dip wanted from a PB resting at VMID is about twice the dip wanted from a PB already at its low rest level, and a fixed coupling cannot serve both. Next: a floor on PB one step under its rest level with a larger dip, or PB made to track PAD (PB near max(PBL, PAD - 1.8 V)), so that no sensing delay stands between PAD and PB. Attempt 2: the follower itself was the bottleneck. At 40 um it took PB only from 1.80 to 1.58 V in the 3 ns between the PAD-low sense and the next rise (stage33, ff_hot, code 15), so MP2 started each alternating rise near VMID. The follower and its switch went to 120 um, with MPU at 3x (about 24 uA) to keep the follower at 3x the replica's density, and the dip coupling went from 1.4 to 1.8 fF per um, which the new X floor (below) makes safe. X - PAD at tt fell to 1.98 V (code 0) and the stage to 1.93 V (code 15). At ff_hot the alternating rise still kicks PB from 1.35 to 1.85 V through MP2's gate-source capacitance faster than the follower can sink it (X - PAD 2.02 V, code 15).

**X under its window at rest.** With PAD low, MP2 leaks about 0.6 mA at ff_hot and the 3 um clamp left X 0.18 V under VMID, so VDDIO - X was already 2.0 V before the next rise, and any extra PB dip took the switches over. A stronger two-sided clamp fights the legs on every rise (see above). Fix: a one-sided floor, an NMOS follower from VDDIO with its gate on NBH (VMID plus the Vgs of an MN2 replica), which sources into X only below about VMID - 0.1 V. At 20 um X still idled at 1.61 V (stage33, ff_hot); at 60 um it idles at 1.68 V.

**NB's enable kicks Y (open).** When PAD is sensed high the NB follower lifts NB by 0.6 V in about 0.3 ns, and MN2's gate-source capacitance kicks Y from 1.88 to 2.07 V (code 0) and 2.14 V (code 15) at ff_cold. Attempt 1: the follower switch MNFS from 60 to 30 um. Still 2.12 V at ff_cold and ff_hot, code 15 (Y at the start of a fall, MN11 drain-source, stage33, schematic); no second attempt yet.

**Y clamp with VDD absent.** With VDDIO up first and VDD at 0 the Y clamp XMCY took VMID into the VDD rail through its n-well (on VDD) and into Y and PAD through its channel, because its gate CLYN, made in the VDD domain, floated at 0.2-0.5 V. VDDIO drew 8.4 mA, VMID sagged 0.19 V out of its window and PAD charged at 44 uA (power_up_vddio_first, ss_cold and ff_hot, schematic). Attempt 1: an NMOS in series, gated by HOLD inverted in the VMID..VDDIO domain. VMID came back into its window at tt and ss_cold (0.016 V out at ff_hot), but an NMOS pass with its gate at VMID still passes VMID less a threshold, so PAD charged to 0.85 V at 24 uA at tt. Attempt 2: a PMOS in series with its source on VMID, its gate pulled to 0 by an NMOS on VDD while VDD is up and to VMID by a long PMOS once VDD is gone.

**1.8 V side chosen while VDD ramps.** With VDDIO first, HOLD falls once VDD reaches about 1.0 V, but the mode translator, driven from M33L, could not yet pull M33HR up, so for about 20 ns the high domain took the 1.8 V side and held NB at VDDIO while Y sat at 0 (MN2 gate-source 3.56 V at 763 ns, power_up_vddio_first, ff_hot, schematic). Fix: the translator's input takes its gate from VMID instead of M33L. The translator's cascode is gated by VMID as well, so it only ever conducted while VMID sat near VDDIO/2, and it now does so without VDD. At l=2 um the input was too weak at ss_cold with VMID's 1.485 V on its gate (MN2 2.17 V at 42 ns, stage33, code 0, extracted), so it is now 1 um long.

**PAD drifts with every leg off (open).** In the quiet-stage bench (every PG and NG off while PDAT and NDAT toggle) PAD moves 226 mV while high and 413 mV while low over 40 ns, against 50 mV (quiet_stage, tt, extracted). The clamps no longer follow the data, and the charge into VMID is 0.4-1.3 pC a cycle against about 10 pC before. What moves PAD now is the cascodes' idle current. NB rests at NBH, a replica's Vgs at about 0.3 uA/um above VMID, while the Y clamp holds Y at VMID, so MN2 carries about 60 uA from a floating PAD into VMID. PB and the X clamp do the same on the other side at about 100 uA. In operation the enabled base leg supplies this current, so it shows only as quiescent current. Holding PAD with every leg off needs that idle density cut by about ten times, which takes about 80 mV of gate drive from MP2 and MN2 at the start of each edge and must be paid back by the dip and lift couplings, or a Y clamp that conducts only above VMID.
Attempt 1: the replicas MNBR and MPBR from 120 to 480 um, for a quarter of the idle density. PAD still moved 391 mV at tt and 1192 mV at ff_hot, against 425 and 1156 mV before (quiet_stage, schematic). With ammeters in series with MN2 and MP2 (a scratch copy of the cell, quiet_stage, ff_hot, schematic), MN2 carried 112-133 uA from PAD into Y while PAD was high, with NB 0.40 V above Y, and MP2 16 uA. NBH fell by 70 mV, but NB did not move (2.32 V): the pull-down mirror MND, a copy of MNBR, now took a quarter of the current, so the follower MNF ran at a quarter of its replica's current and its smaller Vgs gave the 70 mV back.
Attempt 2: MND widened with MNBR (480 um each), so the follower keeps its replica's current. NB then sits 70 mV lower (2.25 V), MN2 carries 72-80 uA and PAD moves 254 mV while high at ff_hot (same scratch run). At ff_hot MN2 runs above threshold with about 1.5 V across it, so each 70 mV of pre-bias buys less than a factor of two; holding PAD within 50 mV needs NB about 0.2 V lower still, which is the pre-bias that starts each fall. Not kept, since the lift coupling would have to be resized against that loss at every corner. The row stays open at 33-1146 mV.
Attempt 3: both middle-node clamps made one-directional, each with a follower in series gated by its own cascode's gate, so that the Y clamp only lifts Y to about VMID and the X clamp only pulls X down to about VMID, and neither carries the idle current. With PAD high, PAD then moved 2.3 mV at tt and 13.8 mV at ff_hot, against 181 and 405 mV in the same run on the old cell (quiet_stage, schematic). But with nothing sinking MN2's idle current, Y rests 0.29-0.31 V above VMID (2.12 V at ff_hot, over 2.0 V across the off N legs), and the old two-way clamp had also been what absorbed NB's enable kick: stage33 went from 1.94-2.15 V to 2.29-2.42 V at tt, ff_cold and ff_hot, the N switches MN11 worst everywhere (schematic). With PAD low, PAD still moved 275 and 909 mV at tt and ff_hot, because the X floor XMFX feeds MP2 from VDDIO. A 1 um bleed from Y (gate PBL) brought Y to 2.05 V at ff_hot while PAD already moved 47 mV, and the stage stayed at 2.18-2.31 V (tt, ff_hot). Not kept. Holding PAD within 50 mV needs MN2 under about 12 uA, so Y at least about VMID + 0.13 V at ff_hot, and the 2.0 V limit of the N legs at VDDIO 3.63 V allows Y at most about VMID + 0.19 V; no clamp can absorb the enable kick and stay that weak across a 60 mV window. The rest levels of NB and PB set the cascodes' idle current, and the row stays open at 33-1146 mV (extracted).

**Data-timed lift moved PAD with every leg off (review finding R4).** With the base lift taken from NDAT, the bench with every leg off moved PAD by 552 mV while PAD was high (quiet_stage, tt, schematic): each NDAT edge lifted NB and MN2 drained PAD into Y. Fix: the base leg lifts NB from its own gate NG1, so PDAT and NDAT reach no cascode gate; PAD then moves 240 mV (high) and 353 mV (low) over the 40 ns window. What remains is the cascodes' designed idle leakage (about 60 uA into 10 pF) with nothing holding PAD, not the toggling (open, 50 mV limit). The X floor adds to it with PAD low, where PAD now moves 403 mV (high 246 mV, quiet_stage, tt).

**Lift pair of a disabled leg (open).** The middle node of a disabled leg's lift pair rests at VMID with its gate side at 0, so NB's own swing, coupled in through the pair, takes it to 2.07 V against the gate (XCN13, stage33, ff_cold, code 0). Next: a larger gate-side capacitor, so that the middle node follows NB less. The P side now shows the same effect: with the dip coupling at 1.8 fF per um, the disabled leg's XCP13 reaches 2.12 V at ff_cold, code 0 (stage33, schematic), and the same remedy applies.

**Mode shifter inside the stage.** The level shifter that carried the mode reached 2.08 V at tt and 2.33 V at ff_cold in its static state (XMNDA, stage33, schematic), because a data shifter's cascodes are sized for speed, not for a level that sits still. Fix: a static translator of the stage's own. M33L's current (MTI, cascode MTC with its gate on VMID) is mirrored into the VMID..VDDIO domain against a weak pull-down, and a bleed holds the mirror diode a Vsg under VDDIO while the input is off. Its worst pair is 1.82 V (VDDIO - VMID) at every corner and at both supply crossings, in a static deck of the translator alone (schematic).

## Level shifter

**Stuck in the replica and 1.8 V modes.** The latch node held at 0.89 V because the VMID-side latch NMOS was too strong for the PMOS latch at 1.8 V. Fix: long-channel latch NMOS (0.42/1 um) and an extra pull-down path gated at max(VDD, VMID).

**Slow fall in 3.3 V mode (2.2 ns).** A PMOS cascode with its gate at VMID pulls the latch node only to VMID + |Vtp|, right at the latch's trip point, so the latch resolved slowly. Partly fixed with lvt cascode and latch devices and a timed assist pair, which brought it to 505 ps at tt. Still above the 400 ps budget.

**Overstress on its own edges (2.3-2.56 V).** A strong input device let the stack's lower node collapse while the latch node was still high, and the middle node collapsed before the latch brought its node down to VMID. Partly fixed with a weak input device and a wide middle device, which brought it to 2.13 V at tt. Still open.

**Capacitively kicked shifter abandoned.** A second design kicked a VMID-referenced pull-down through a 72 fF kit MIM capacitor on each edge and kept only a weak DC path for state. It was faster at tt (278/481 ps) but did not toggle at ss_hot or at the crossing VDD 1.62 V with VDDIO 3.63 V, because the kick reaches only about VDD minus the Miller dip, which is not enough when VDD is at or below VMID. Miller glitches on the plate drivers also took core devices to 2.25 V at VDD 1.98 V. The first design was kept. The lesson for the next attempt: cut the latch pull-up during the kick rather than trade sizes, and rest the kicked gate above VMID.

**Latch NMOS too weak to finish the swing.** With MN5 at 0.42/1 um the latch node took about 2 ns to settle at VMID after the stack let go, which also kept the stack's lower nodes exposed. Fix: L = 0.3 um. At tt the delays went from 346/505 to 333/475 ps and the replica match from 91 to 88 ps, and the bench's peak at ff_cold from 2.34 to 2.32 V (level_shifter bench, gear, schematic).

**Stack collapse under a high latch node (attempts 1 to 6 in this round; attempt 6 kept).** The remaining overstress is a race at the end of each pull. The PMOS cascode MPC starves once H is within about |Vtp| + 0.1 V of VMID, the input device keeps pulling, and Z and M fall to ground while H still sits 0.5-0.6 V above VMID. MNC (gate H) then sees H - Z: 2.32 V at ff_cold with HB at 2.41 V and ZB at 0.09 V (level_shifter bench, gear, schematic), 2.12 V in the whole circuit at tt (top33 under gear, schematic). Attempt: MNC made a diode (gate on M), so M cannot fall more than a threshold under Z's level and nothing collapses under H. This removed the race (3.3 V instance peak 1.91 V at tt, 2.10 V at ff_cold, every remaining peak a core Miller bump), but the diode's threshold adds to MPC's in the replica and 1.8 V modes, where H then stalls near the latch's trip point: the replica took 840 ps at tt and 2.0 ns at ss_cold (replica match 470-970 ps against 100 ps), and at VDD 1.62 V with VDDIO 3.63 V Z rose to within 0.3 V of VDDIO, giving MNK 2.18-2.35 V drain to source. Wider lvt diodes and stronger input devices brought the replica to 490-620 ps at tt, still 130-230 ps from the 3.3 V instance at tt and ff_hot and 440 ps at the high-VDDIO crossing. The design with MNC on H was kept. Next: a diode path for the 3.3 V mode only, with a separate pull path for the low modes whose lower node has a floor, or a pulsed pull-down that ends before MPC starves.

Attempt 2: a floor on Y for the 3.3 V mode, an lvt PMOS (6/0.35 um, gate on VSS) between Y and the input device, bypassed in the low modes by an NMOS on GKM. The race was gone (3.3 V instance 2.07 V at ff_cold, a core Miller bump), but the floor device sits in the pull path while Y is only about 1 V, and the 3.3 V delays went from 240/335 to 419/504 ps at ff_cold, and to 936/990 ps with a standard PMOS (level_shifter bench, gear, schematic). Reverted.

Attempt 3: a windowed pull-down from H to VMID in the high domain, gated by OUT and by HAD3, so that it acts for three inverter delays after H falls. OUT trips only when H is about VMID + 0.7 V, after Z has already collapsed (Z 0.5 V with H 2.56 V at ff_cold), so the peak stayed at 2.35 V at ff_cold and 2.14 V at tt, and the extra gate on OUT slowed the 3.3 V instance from 338/481 to 373/511 ps at tt. Gated by the other latch node instead, as MN5 but only in the window, it was slower still (398/571 ps at tt), because the window then also opens on the rising side while the other node is still high. Reverted.

Attempt 4: MNC a diode in every mode, and a second pull path for the low modes, M - MNL (gate H) || MND (gate GM) - ZL - MNM (gate VK) - YL - MNS (gate GKM) - Y. MNS is open in the 3.3 V mode, so that path cannot take M down there, and its nodes follow M. This removed the race at all five corners and both crossings. M now stops 0.6-0.95 V up while H is still 0.5-0.8 V above VMID, and the 3.3 V instance's worst pairs after start-up are 1.71-1.89 V at ss_hot, ss_cold and tt, the core Miller bumps on IND at VDD 1.98 V (2.04-2.06 V, against 2.07-2.08 V before at ff_cold and at VDD 1.98 V with VDDIO 2.97 V), and 2.005 V on MP1A at VDD 1.62 V with VDDIO 3.63 V, where HA dips 0.19 V under VMID on the first edge. Before, the same instance reached 2.12 V (tt), 2.13 V (ss_cold), 2.33 V (ff_cold), 2.18 V (ff_hot) and 2.19 V (VDD 1.62 V with VDDIO 3.63 V). The VDD ramp improved (2.05 against 2.09 V at ff_cold, 2.06 against 2.08 V at that crossing), and so did the first edge after it (MNK 2.08 against 2.09 V at that crossing, 2.13 against 2.17 V at ff_hot), though both stay over 2.0 V. All figures are from the level_shifter bench (gear, schematic), in its 3.3 V instance and its VDD-absent instances.
Four side effects had to be dealt with. A floating YL was kicked through MNM's junction by ZL's rise to 2.15 V (MNS drain to gate, VDD-absent instance at VDD 1.62 V with VDDIO 3.63 V). Held from PS, YL followed PS down on the VDD ramp while ZL stayed at 3.4 V (MNM 2.11 V at ff_cold). Held from VK, it drained VK, which only a weak keeper holds at VMID, to 1.57 V within 90 ns at that crossing. Held from VMID directly, it would drain Y's precharge in the low modes, where VMID is VSS, so a PMOS on GKM opens that supply in the 3.3 V mode only. The diode has less drive than MNC on H, so the input devices went from 0.8 to 1.6 um. An lvt diode lowered M by only 0.08 V and raised MNK to 2.10 V on the first edge after the ramp, so it was dropped.
What was not recovered is the end of each pull. MPC's drain now stops at the diode's floor instead of at ground, and MPC carries less near its threshold with the smaller drain voltage. So H stalls higher, where the latch PMOS MP1 holds it against MPC (2.26 V against 2.15 V at ss_cold), and the other node's strike, whose gate is H, opens later. Rise/fall delay and replica match in ps (level_shifter bench, schematic):

| case | before | lvt MP1 | standard MP1 | standard MP1, 8 um strike |
|---|---|---|---|---|
| tt | 338/481, 85 | 366/505, 54 | 340/516, 53 | |
| ss_hot | 462/698, 142 | | 434/750, 120 | |
| ss_cold | 1006/921, 111 | 1211/1103, 240 | 1096/1024, 201 | 1144/981, 174 |
| ff_cold | 240/335, 57 | 257/347, 40 | 238/356, 38 | |
| ff_hot | 249/392, 80 | | 213/554, 137 | 267/375, 118 |
| VDD 1.62 V, VDDIO 3.63 V | 381/500, 147 | 334/473, 200 | 317/489, 175 | |
| VDD 1.98 V, VDDIO 2.97 V | 374/508, 83 | 451/587, 147 | 406/589, 149 | |

The standard-Vt MP1 holds H less at the stall but slows the other node's final rise, which is what OUT waits for at ff_hot. The wider strike recovers ff_hot but loads H: with wider input inverters as well it gave 1120/976 ps at ss_cold, but at VDD 1.62 V with VDDIO 3.63 V a rise of 376 ps, a replica match of 208 ps and 2.04 V on MP1A. No sizing held the delays and the match near the old figures at every case, and the largest losses fall on the low-VDDIO cases, which are already the weakest for duty (see "Duty at the supply crossings"), so the cell was reverted to the design with MNC on H.

Attempt 5: on top of attempt 4, each MP1 in series with a PMOS cut by a trip-high sensor of its own node, so that MP1 stops fighting MPC once H has started to fall. At ss_cold this made things worse (1183/1110 ps with the standard MP1, 1222/1146 ps with the lvt MP1), so MP1's fight is not what holds H at the stall. Reverted. Next: attempt 4's diode and low-mode path with attempt 3's windowed pull-down from H to VMID, which no longer has to beat a collapse, triggered by a sensor that trips above the stall; OUT itself rises only once HA is under about 2.05 V at ss_cold, below the 2.26 V stall.

Attempt 6 (kept): attempt 4 with the old cell's lvt MP1 and 4 um strike, plus attempt 3's windowed pull-down from H to VMID (MNF, 2 um, in series with MNG on HAD3 or HBD3). Its gate now comes from a sensor inverter on H that trips high (lvt PMOS 2/0.35 um against an NMOS 0.42/0.15 um), so that it reads the stall as low. With the diode in place the pull-down no longer has to beat a collapse; it only takes H from the stall to VMID. A 1 um sensor PMOS left H at the stall for 0.5 ns at ss_cold (1037 ps fall), and a weaker sensor NMOS (0.42/0.5 um) with a window two inverters longer broke the 3.3 V instance at ff_hot, where the pull-down then caught the rising node. Rise/fall delay and replica match in ps (level_shifter bench, schematic):

| case | before | attempt 6 |
|---|---|---|
| tt | 338/481, 85 | 339/495, 66 |
| ss_hot | 462/698, 142 | 452/719, 126 |
| ss_cold | 1006/921, 111 | 742/920, 98 |
| ff_cold | 240/335, 57 | 240/345, 45 |
| ff_hot | 249/392, 80 | 230/439, 92 |
| VDD 1.62 V, VDDIO 3.63 V | 381/500, 147 | 328/468, 167 |
| VDD 1.98 V, VDDIO 2.97 V | 374/508, 83 | 384/566, 114 |

The 3.3 V instance's worst pairs after start-up are now 1.74 V (ss_cold), 1.89 V (tt) and 1.98 V (VDD 1.62 V with VDDIO 3.63 V, MNK), and at VDD 1.98 V the core Miller bumps on IND and Y, 2.04-2.07 V against 2.07-2.08 V before (level_shifter bench, gear, schematic). The VDD ramp gives 1.90, 2.05 and 2.06 V at tt, ff_cold and VDD 1.62 V with VDDIO 3.63 V (1.93, 2.09 and 2.08 V before), and the first edge after it 2.07 V at that crossing and 2.13 V at ff_hot (2.09 and 2.17 V before), on MNK, which stays open with the entry below. The fall is 47 ps slower at ff_hot and 58 ps slower at VDD 1.98 V with VDDIO 2.97 V, where the match is also 31 ps wider. In the replica and 1.8 V instances the sensor output overshoots VDD through MNF's gate, and at VDD 1.98 V the sensor NMOS sees 2.14 V drain to source (ff_cold, and VDD 1.98 V with VDDIO 2.97 V), against 2.12 V for their worst pair before, one more core Miller bump of the kind under "Core devices at VDD 1.98 V". The cell has 71 devices against 54.
In the whole circuit (top33 under gear, extracted stage) the shifters' worst pairs are 1.88 V at tt and 2.05-2.08 V at ff_cold, where only core nodes (IN, Y) pass VDD, against 2.13 V (xlsp.xmnca) and 2.36 V before. At tt with VDD 1.62 V and VDDIO 3.63 V the first-edge race leaves 2.03 V on xlsp.xmnkb (2.22 V before), and at ff_cold at that crossing the new sensor NMOS of xlsp reaches 2.03 V drain to source. Duty is 48.0-48.4 % at tt and 51.1-51.2 % at ff_cold, slews 1.15-1.39 V/ns, with no bit errors in any of the six runs.

**Delay and skew (open).** The kept design gives 333/475 ps at tt (skew 142 ps), 994/909 ps at ss_cold and 237/331 ps at ff_cold in the level_shifter bench, and about 630 ps for the P instance's falling output in the whole circuit at tt, where it drives the pre-driver and 20 fF of wire (top33 under gear, schematic, DP0 to DP). The fall is slow because the released side rises only after the far side's stack and the assist have acted, one high-side stage more than the rise, and the core-side extra inverter on side A covers only part of it.

**Replica against the P instance at the supply crossings (open).** The N path's replica runs on VDD while the P instance runs on VDDIO - VMID, so the two drift apart when the supplies cross. From DATA to the pre-driver outputs (the edges that start PAD's rise and fall, top33 under gear, schematic, tt), the P path against the N path is 1516/1469 ps at the nominal supplies, 1545/1817 ps at VDD 1.62 V with VDDIO 3.63 V and 1572/1250 ps at VDD 1.98 V with VDDIO 2.97 V. The shifters account for -45 and +204 ps of those differences and the pre-drivers for -224 and +128 ps, while the non-overlap stays matched within 10 ps. Next: a ground-referenced rail equal to VDDIO - VMID for the replica shifter and the N pre-driver.

**Core devices at VDD 1.98 V have 20 mV of headroom.** Any Miller glitch of a few tens of millivolts above VDD or below VSS on a 0..VDD node takes a core device over 2.0 V at the fast corners. This applies to the non-overlap and the N pre-driver as much as to the shifter, and has to be closed with the corners.

**Core side with VDD absent (open).** With VDDIO up first and VDD at 0, the released side of every 3.3 V instance put nearly all of VDDIO across MNK. MNC follows the high latch node, so Z floats to within 0.1-0.3 V of VDDIO, while MNK's gate is VDD and Y sits near 0. XMNKB reached 2.99 V drain to gate in all five instances at tt (power_up_vddio_first, tt, schematic) and 3.16 V in the block bench (level_shifter bench, VDD-absent instances XABA and XABB, tt, schematic). A floor for Y cannot come from the VDD side, because any Y above about 0.5 V turns MPP on backwards into the unpowered rail. The shifters are not the load that pulls VMID down while VDD is absent: each instance passes 0.5 nA into VDD and draws 8 nA from VDDIO in that state (level_shifter bench, tt).
Attempt 1: MNK's gate and MPP's source on a rail VK, held at VMID by a PMOS with its gate on VSS. The absent state was fixed (Z - Y 1.53 V), but in the replica and 1.8 V instances that PMOS conducted from VK back into VMID = 0 and held VK at 1.43 V, and the 3.3 V instance slowed by 10/19 ps (rise/fall) at tt and 29/59 ps at VDD 1.98 V with VDDIO 2.97 V, where VMID sits 0.5 V under VDD (level_shifter bench, schematic). Split runs at that crossing put 14/26 ps on the cascode gate at VMID and 11/51 ps on the precharge from VMID. A precharge through an NMOS from VDD, which cannot conduct backwards, stops at VDD - Vt and cost 85 ps on the fall at tt. Reverted.
Attempt 2 (kept): MNK's gate is VK, held at VMID by a weak keeper (XMPKM, its gate on GKM = NOT VMID, so it is off in the low modes) and pulled to VDD by an lvt PMOS with its gate on VMID (XMPKD). XMPKD conducts only once VDD is a threshold above VMID, so VK never falls under VMID on the VDD ramp. The precharge keeps its full VDD swing, but passes through XMPB, whose gate A sits at VMID until VDD reaches about VMID - 0.7 V. A first form with a 0.13 pF MOS capacitor from VK to VSS let VK lag VMID by 0.55 V on the 200 ns VDDIO ramp (XMNKB 2.12 V at tt and 2.13 V at ff_hot, power_up_vddio_first, schematic), so the capacitor is now a kit MIM capacitor from VK to VMID, which also let the keeper go from 2 to 8 um long. A second form gated XMPKD from A as well. It kept every delay within 7/14 ps, but VK then dropped to VDD when A tripped, and the stack reached 2.10 V (MNKA) at VDD 1.62 V with VDDIO 3.63 V and 2.17 V (MNDA) at ff_cold on the ramp (level_shifter bench), so it was dropped. With VDD absent the lvt XMPKD leaks 0.4 uA per instance from VK into the VDD rail at ff_hot and under 5 nA at the other corners (level_shifter bench). With the kept design no level shifter device exceeds 2.0 V from time zero to the first data edge at ss_cold (1.94 V) and ff_cold (1.997 V, XMNDB at the end of the VDD ramp), and the enable shifters that flip on the VDD ramp at tt and ss_cold stay under 1.95 V while they do (power_up_vddio_first, schematic). What remains over 2.0 V in that window is VDDIO - VMID itself, which every device between a high latch node and VMID sees: 2.015 V at tt at the end of the VDDIO ramp, and 2.07-2.09 V at ff_hot through the whole absent phase, where VMID sits 0.19 V under its window (see "VMID sags while VDD is absent"). The delays move as follows (level_shifter bench, schematic, rise/fall in ps).

| case | 3.3 V instance | replica | 1.8 V instance |
|---|---|---|---|
| tt | 333/474 to 338/481 | 421/486 to 423/492 | 421/486 to 423/492 |
| VDD 1.98 V, VDDIO 2.97 V, tt | 369/502 to 374/508 | 357/420 to 359/425 | 378/436 to 380/442 |
| VDD 1.62 V, VDDIO 3.63 V, tt | 393/507 to 381/500 | 525/590 to 528/597 | 494/564 to 496/569 |
| ss_cold | 995/908 to 1007/921 | 886/830 to 895/839 | 886/830 to 895/839 |
| ff_cold | 237/331 to 240/335 | 296/340 to 297/343 | 296/340 to 297/343 |
| ff_hot | 247/388 to 249/392 | 328/395 to 329/399 | 328/395 to 329/399 |

In the whole circuit the P instance's delay from DP0 to DP moves by 5/6 ps at tt, 2/4 ps at VDD 1.98 V with VDDIO 2.97 V and -9/-3 ps at VDD 1.62 V with VDDIO 3.63 V (top33 under gear, tt, schematic), and the bench's own peaks after start-up stay within 4 mV of the old cell (2.188 against 2.185 V at VDD 1.62 V with VDDIO 3.63 V, 2.093 against 2.089 V at ff_hot).
Attempt 3: a 0.42/20 um sink on each Y, gated by A, so that a small current through MNK would hold Z a threshold under VDDIO while VDD is absent. The race below fell to 1.92-1.94 V at tt and at VDD 1.62 V with VDDIO 3.63 V, but Z was pulled too far at ff_cold (MNCA 2.10 V), each instance drew 4-9 uA from VDDIO, and the ss_cold run lost its operating point (level_shifter bench). Reverted.
Open: if the input flips the latch during the VDD ramp, the weak input device pulls Y down while Z is still near VDDIO, and MNK sees 2.05-2.08 V at VDD 1.62 V with VDDIO 3.63 V and 2.07-2.09 V at ff_cold (level_shifter bench, VDD ramped over 50 ns). This is the same race as in "Stack collapse under a high latch node", at a lower VDD.

## Non-overlap and pre-drivers

**Dead time at the edge of the window.** At ff_cold the dead time was 151 ps with L = 0.15 um delay chains, and the real shifter load is lighter than first estimated. Fix: chain L = 0.2 um.

**Slow PG1 and P-to-N mismatch.** PG1's rising edge took 418 ps with a 24 um PMOS (fix: 32 um), and the P and N pre-drivers differed by 138 ps (fix: L = 0.25 um in stages 2-3 of the N chain).

**Gate edges too fast on the smaller base legs.** With the base legs resized to 80 um (P) and 20 um (N) the last stages, sized for the old loads, gave PG1 edges of 69-86 ps and NG1 edges of 98-139 ps against the 150 ps minimum (predriver bench, tt, schematic, the output stage as load). Fix: PG1 stage 6/16 um and NG1 stage 3.5/8.5 um, for 158-170 ps and 192-251 ps, P-to-N delay match 21 ps.

**N pre-driver on the wrong supply at the crossings.** The N pre-driver ran from VDD while predriver_p runs from VDDIO - VMID, so the two drifted apart whenever VDD and VDDIO parted (see "Duty at the supply crossings" under Whole circuit). Fix: stages 1-5 of predriver_n and the replica shifter run from VREP (`replica_rail`), the last stage stays on VDD, and stages 2-3 went back to L = 0.15 um, since their long channels only served to match the faster VDD. In the predriver bench (tt, schematic) the P path from the shared source now takes 106, 151 and 31 ps longer than the N path at the nominal supplies, at VDD 1.98 V with VDDIO 2.97 V and at VDD 1.62 V with VDDIO 3.63 V, against 100, 390 and -222 ps with the old cell in the same bench. The pre-drivers alone no longer match each other (59, 132 and 5 ps), because the replica shifter now carries part of the balance. NG1 edges are 242-250, 215-342 and 182-311 ps. The bench's VMID divider was made stiffer for these figures: the stage and the P side push about 1 mA into VMID, a 60 ohm divider let it rise 64 mV, and VREP took that rise with it.

## Benches

**Negative delays.** A `meas ... rise=2` counted a crossing during the supply ramp. Fix: every measure is windowed with `td=`.

**Settled swing taken mid-edge.** The whole-circuit post script took PAD's settled levels at the ends of 5 ns slots, where PAD was still moving at the slow corners, so the 20 % and 80 % levels moved with the edge they were to judge. Fix: the pattern now opens with 25 ns at each level, and the levels are taken over the last 2 ns of those runs, where PAD must move less than 20 mV or the run fails.

**Stress peaks from the integrator.** Trapezoidal integration at `xtrtol=7` gave 2.59 V on the X clamp's enable at ff_hot. Fix: stress-judging decks run under `method=gear`. Checked once at ff_hot on the landed tree: gear with `xtrtol=7` gives 2.321 V, trapezoidal with the default trtol 2.375 V, with the same worst devices (the P detector's comparator, drain to bulk); the gear run took 5.0 minutes for its three runs, the default-trtol one 7.2.

**A whole-circuit run timed out in CI.** In a CI run that took 3,264 s, top18 at ff_cold was still running after its 10-minute allowance, so the 1.8 V rows had no value at that corner and the run failed. `.ci/run` had started ten runs at once whatever the machine had, and a run takes half as long again when every core is busy. Fix: the whole-circuit configuration runs on as many jobs as `nproc` reports, and both whole-circuit configurations allow twice the time-outs (`patience = 2`). The runs themselves were made shorter too (see "Comparators clocked through the whole run").

**A pattern started by READY (not kept).** To cut the idle clocking between READY and the fixed pattern start at 1.65 us, DATA was sent by a bus-master model in d_cosim that waited 100 ns after READY, and the run stopped once the pattern was out. ngspice 45 crashed (segmentation fault) at the start of the transient with two d_cosim instances in one deck, whether both were Verilator libraries, the same library twice, or one Icarus and one Verilator, so the bus master could not sit beside the calibration logic. The gain would have been small anyway. A top33 run at tt, stopped at READY (1.27 us), at the pattern start and at the end, took 100 s, 109 s and 170 s (three hand runs side by side, stage extracted): the idle 0.38 us costs 9 s, while the 0.26 us pattern costs 62 s. The fixed start stays, and the run time is set by the data edges and the calibration.

**Logic bench case tied to an old map.** The case "fast corner: codes 0" fed ramps of 24 cycles, which the old N map (offset 28) took to code 0 and the refitted one (offset 20) takes to code 3, as it should, since ff_cold now counts 26. The case failed in the sign-off run of 2026-12-24 and, with it, the planted timeout fault could not be judged. The case now feeds ramps that end three cycles under the N map's offset, under both maps' offsets, and still fails with the timeout fault applied.

## Comparator and PVT detectors

**Kickback into VREF.** The first decision was 20 mV wrong because the input pair's gate coupling disturbed VREF's 1 kohm source, which had no capacitance on it. Fix: a MOS filter capacitor on VREF inside each detector, matched to the ramp node.

**Hysteresis of 4.2 mV.** The SR NAND latch loaded the StrongARM outputs with state-dependent capacitance. Fix: equal inverters, then a NOR SR latch.

**Starved N replica.** The replica's drain sat at 0.48 V because pfet_01v8 at L of 0.5 um and more has a |Vth| of 1.1-1.5 V (reverse short-channel effect), so the mirror diode needed 1.3 V. Fix: pfet_01v8_lvt mirrors at L = 1 um.

**Ramp spread of 3.15x.** With an NMOS ramp capacitor the N ramp ran from 0.34 to 1.06 us over the corners. Fix: a PMOS capacitor to VDD, which thins at low VDD and high |Vtp|, for a spread of 2.4x.

**Cascode-limited P replica.** With MP2's gate at VMID the P replica's spread was 4.5x and depended on VDD. Fix: MP2's gate one Vgs below VMID, as the stage biases it mid-edge, and an NMOS ramp capacitor, for 2.5x.

**P detector slow in 1.8 V mode.** Stack headroom made it 1.5x slower. Fix: a mode switch taken from VMID adds 40% mirror current.

**Input pair drains kicked over VDD (review finding A6).** The precharge PMOS on the pair drains DP and DN turned off on the sharp rising CK edge and dumped their channel and overlap charge into the drains, which rose from VDD to 2.28 V before the tail pulled them down: the input devices saw 2.31 V drain to bulk at ff_cold (comparator bench, gear, schematic). Fix: the drain precharge devices are removed and DP and DN precharge through the latch NMOS to VDD - Vtn, so a kick leaves them well under VDD (now at most 1.50 V). The trip point moves from 0.07-0.09 mV to 0.10 mV and the delay falls from 481 to 390 ps at ff_cold.

**SR latch node kicked by OUT.** The series node of the NOR latch floated once both series PMOS were off, and OUT's rising edge kicked it to 2.18 V at ff_cold (comparator bench, gear). Fix: a latch of two inverters set and reset by NMOS pull-downs from S and R, with no series node, and a dummy gate that evens the load of S and R.

**Output precharge and clock edge.** XP and XN still rose to 2.08 V from the turn-off of their precharge devices and CK itself overshot to 2.05 V from its buffer's Miller coupling. Fix: precharge devices from 1 to 0.42 um and the last clock inverter from 2/4 to 1/2 um. The comparator's own peak is now 2.04-2.06 V at the fast corners (comparator bench, gear), XP and XN at VDD plus 60-75 mV on each rising CK edge (open, below).


**Comparators clocked through the whole run.** Both comparators decided on every CLK edge from power-up on, long after the codes were latched, so they kicked VREF and drew switching current through the data pattern. Fix: a NAND gate passes CLK to each comparator only while GO is high, and GO low clears the SR latch through XMS7. The first try used the kit's latch clock gate, sky130_fd_sc_hd__dlclkp_1. Its series PMOS node was kicked over VDD by the clock and put 2.25 V across X3 at tt, 2.43 V with VDD 1.98 V and VDDIO 2.97 V (top33, stage extracted). The second kept the AND of OUT and GO at the detector output. Its stack node sat at 0 V and floated as GO fell, and the clear then pulled OUT down and kicked it under VSS, 2.18 V across XMA1 at tt. The AND is now a buffer, since the clear takes OUT low as soon as GO falls. Codes, ramp times, READY, slews and duty at tt and at both crossings are as before, the peak device voltages within 10 mV, and the comparator bench's delay went from 508 to 519 ps (tt, schematic). With the bench clock also starting at 0.35 us, once both supplies are up, a top33 run at tt takes 22 % fewer Newton iterations (153 s against 188 s, the same deck run by hand before and after, two runs side by side).

## Core overshoots

**Unloaded kit load inverters (review finding A6).** The kit inverter before each bridge input drove nothing, so every input edge kicked its output over VDD: 2.13 V at ff_cold with the clock buffer's 50-70 ps edges. A load alone helps little (2.11 V with a kit inverter behind it), because the kick comes from the input edge. Fix: the logic's first gate (a kit inverter) and a 5 fF wire estimate behind each load inverter, and a smaller final clock buffer in the top level (1.5/0.75 um), which gives 140-270 ps clock edges. In a test deck of the same chain at ff_cold both inverters then peak at 2.01-2.03 V, and in the whole circuit at ff_hot the load inverters and their new loads at 1.98-2.04 V (top33 under gear, schematic). Still over by up to 40 mV (open).

**Non-overlap NOR gates kicked by their own output.** The NOR's series PMOS gates PD and ND were driven by minimum delay-chain inverters, and the NOR's output edge pulled them 0.21 V under ground through the 2.6 um PMOS's gate capacitance (2.19 V gate to bulk at ff_hot, nonoverlap bench, gear). Fix: the last chain stages 1.3/2.6 um and the stage before 0.65/1.3 um to drive them, which kept the dead time in its window (171-395 ps over the five corners and both crossings, equal within 40 ps). The NOR devices are now at 2.09-2.10 V.

**Miller bumps of ordinary gates (open).** With VDD at 1.98 V a core device has 20 mV of headroom, and every CMOS gate in the kit models overshoots its rail by more than that unless its input edge is slower than about 200 ps and its output carries a fan-out load. Measured at ff_cold and ff_hot: the non-overlap's delay-chain inverters 2.15-2.18 V, the level shifter's core inverters 2.07-2.12 V, the comparator 2.04-2.07 V, the clock and data input buffers 2.02-2.04 V, a kit inverter with 140-270 ps input edges and a kit inverter load 2.007-2.010 V (block benches and top33 under gear, schematic). The same holds for blocks outside this group (the pre-drivers' last stages at 2.13-2.15 V). Slowing every core edge to that degree would cost delay and its spread across corners in the data path. This is a property of the 2.0 V limit against the 1.98 V top of the VDD range rather than of one block.

## VDDIO detector

**Clamp leakage.** lvt diodes in the clamp conducted at 1.65 V in 3.3 V mode (M 28 mV high, quiescent 1.9 mA). Fix: regular-threshold diodes. Still high at ff; the clamp was later removed (below).

**Class-AB current.** DIBL at the followers' 1.7 V drain-source voltage gave 4-5x the intended current ratio (2.7 mA). Fix: bias diodes four times wider. Still 2.4 mA at ff; closed with L=0.35-0.5 um followers and a mirrored bias (0.97 mA at ff_hot, bias33, schematic).

**Overshoot after MODE33.** VMID reached 1.94 V after MODE33 rose, because the PMOS follower's gate coupling lifted VP, which had only a 2 uA pull-down. Fix: 8 pF on VP.

**BIAS_OK in 1.8 V mode.** It never rose (inverted polarity), and once fixed it rose with VDDIO absent. Fix: the right polarity and a VDDIO-present term.

**Sink against clamp.** A weak sink on the divider left VMID at 0.42 V in 1.8 V mode; a strong one lets VDDIO - VMID reach 2.2 V in the gap before MODE33 rises. A passive diode clamp cannot both stay off at VDDIO/2 (ff) and lift VMID by 1.9 V (ss_cold). Replaced by the still-VDDIO condition below.

**Mode decided while VDDIO still rises.** With VDD up first, MODE33 rises only at 1.39 VDD (2.25-2.75 V), so the 1.8 V sinks held VMID near 0 while VDDIO passed 1.9 V: VMID left its window by up to 0.58 V (ff_cold). A clamp cannot close this, because in the 1.8 V mode VMID must be under 0.2 V at VDDIO 1.98 V and on the ramp at least VDDIO - 1.9 V, which leaves a clamp threshold between 1.78 and 1.9 V over every corner. Fix: the 1.8 V mode waits until VDDIO is still. A comparator sets RAMP while a 0.19 VDDIO tap runs above a 0.20 VDDIO tap delayed by 100 ns, and LOW needs MODE33 low, RAMP low and VDDIO present. VMID now follows VDDIO/2 up every ramp (bias33, window -0.08 to -0.40 V over the five corners and both crossings, schematic). Open: with VDD up, a VDDIO ramp slower than about 1.4 V/us through 1.9-2.75 V is not seen as a ramp and VMID is held low in that stretch. Closing it needs a reference good to about 60 mV over PVT.

**Comparator outputs short of the inverter threshold.** The PMOS-input comparators' outputs swing only up to their tail node (0.6-1.0 V), so RAMP never flipped. Fix: a gain stage matched to the mirror load, with half the tail current.

**MOS capacitors netlisted as transistors.** The top decoupling capacitor and M's upper capacitor had their drain on VDDIO and gate on VMID, so they were off transistors, not capacitors, and VMID rose at 0.7 of the VDDIO slope. Fix: gate on VDDIO, source, drain and isolated p-well on VMID.

**HOLD cascode starved.** The PMOS cascode of the HOLD stack at L=0.5 um and gate VMID had 0.75 V of Vsg against a |Vth| near 0.9 V, so its drain collapsed to 0 V (2.45 V drain-source) and HOLD stayed at VDDIO with VDD up, holding the P legs off in the whole circuit. Fix: L=0.15 um and the gate on VP, so the device sits in triode.

**VP dragged up by VMID on the ramp.** The PMOS follower's gate capacitance to VMID (its well) pulled VP up with VMID, so the follower never sank the bench load during the ramp: VMID reached 2.07 V at tt and left the window by 0.63 V at ss_cold. Tried: 16 pF from VP to M (VP then needed 1.6 us to set up its Vsg), a 12 uA and then a 40 uA mirrored bias (0.18 V, then 0.04 V outside at ss_cold). Fix: an lvt follower and bias diode at L=0.5 um, which start to sink a threshold earlier.

**Bias currents into M.** Resistor-fed bias branches put the difference of Vsg(P) and Vgs(N) over the resistors into M, which moved M by -12 to +20 mV over the corners. Fix: both branch currents are mirrored from one reference (M now within 1 mV of VDDIO/2).

**Load shift.** The followers follow the weak-inversion law, 2 Iq sinh(dV/nVt), so 0.5 mA moves VMID by 24-41 mV with 0.45-0.97 mA of quiescent current (bias33, five corners). Tried: followers twice as wide (1-3 mV better, dropped for area); M set 0.45 % low by the divider (errors then -31 to +1 mV with the lvt follower, dropped). As built, VMID - VDDIO/2 with the 0.5 mA bench load is -9 to +22 mV. The plan's budget of 1 mA within 30 mV is not met: at 125 C even ideal weak inversion needs 0.68 mA of class-AB current for it, and the quiescent limit is 1 mA.

**AOI node under VSS at VDD 1.98 V (open).** In the whole circuit at VDD 1.98 V and VDDIO 2.97 V (tt, schematic) the BIAS_OK gate's XMQ3 saw 2.106 V: the node between its series NMOS floated at -0.09 V after OK18 fell, and BRB overshot to 2.017 V as SET33 rose. Fix: OK18's device on top of the series pair, which brought it to 2.017 V (XMQ1, drain to bulk). A slower SET33 edge (L=0.5 um in its NOR) moved the overshoot to the NOR itself (2.023 V) and was dropped. Open at 2.017 V: at VDD 1.98 V any logic node of the detector has 20 mV of room, as for the other core blocks.

**VMID sags while VDD is absent.** In the whole circuit with VDDIO first, VDDIO draws 8.4 mA while VDD is absent against 3.75 mA once it is up, and the extra current leaves through VMID, which sits 0.19 V under M. VMID lags the 200 ns VDDIO ramp by 0.3 V and leaves its window by 0.115 V at its end (XMNO at 2.015 V drain-source, power_up_vddio_first, tt, schematic). A 6 pF capacitor from VN to M made it worse (0.35 V), because VN and M then lag together. The load comes from blocks that sit on VMID without VDD; the level shifters' XMNKB reach 3.1 V in the same run.
In this round VDDIO draws 1.27 mA while VDD is absent (power_up_vddio_first, ff_hot, schematic), VMID rests 27 mV under M, and the row missed by 0.010 V at 756 ns, as VDD passed 0.8-1.1 V. At that moment a load of about 0.4 mA appears on VMID (XMNO sources 0.25 mA more and XMPO sinks 0.14 mA less), HOLD falls to VMID, and M, pulled along through VN and VP, dips 29 mV with VMID. With the larger capacitors on M from the next entry, VMID stays inside its window by 3.7 mV at 14 pF and by 6.5 mV at 27 pF (same run); at 14 pF M dips 7 mV. The load that appears with VDD was not traced further, and the margin is small.

**VMID overshoot at the end of the VDDIO ramp.** With VDD up first, VMID followed VDDIO/2 until MODE33 rose at 462 ns, then ran up to 0.15 V above it and reached 1.967 V at the end of the 200 ns ramp, 0.067 V outside its window (power_up_vdd_first, ff_cold, schematic). Two causes added up.
The first was outside the detector: the VDD switch of `replica_rail` never turned off. Its gate-off level GX floats while VDD and VREP are within a threshold, and it had sat a diode under VDD (1.2 V at ff_cold) since the VDD ramp, so XMSD kept 0.78 V of Vsg in the 3.3 V mode. When MODE33 rose it passed 1.1 mA from VDD through VREP into VMID for about 15 ns, then 0.3 mA for as long as the mode lasted. Fix: XMGK, a 0.42/4 um PMOS from VDD to GX with its gate on VSS, holds GX at VDD. With VDD absent it leaks about 5 uA from VMID into the VDD rail (power_up_vddio_first, ff_hot). The window then came to 0.029 V (a scratch run of the same deck to 650 ns).
The second was M, which ran up to 56 mV above VDDIO/2 as the class-AB bias set up during the ramp. The detector alone on the same ramp gave 70 mV (a check deck, ff_cold, schematic). While VN rose from M, XCN passed up to 13 uA into M, against 5 uA out through XCP, a MOS capacitor that XMPB's 0.42 V keeps under its threshold. Near the end of the ramp XMNB put its 34 uA into M about 30 ns before XMPB took it out, because XMPO's gate capacitance holds VP near VMID until VDDIO stops. Tried: XCP as a 4 pF MIM capacitor (M 83 mV over), XCN removed (99 mV), XCN at 1 and 1.5 pF (89 and 81 mV), and both as 2 pF MIM capacitors (80 mV). Each slowed the set-up of VP more than it balanced the charge. Kept: XCMT and XCMB went from 1.7 to 27 pF each, so that M holds VDDIO/2 through the set-up by capacitive division. In the detector alone M is 26 mV over at 14 pF. In the whole circuit the row read 0.0013 V outside at 14 pF, and 0.0032 and 0.0057 V inside at 20 and 27 pF (power_up_vdd_first, ff_cold, scratch runs to 620 ns). M then settles with a time constant of about 0.25 us. What remains is the charge in VREP's 10 pF, which sits at VDD until MODE33 moves VREP onto VMID 40 ns before the ramp ends. VMID then stays 35-60 mV above M until the ramp stops, because the P follower can sink only after VP has set up. With both fixes the rows read 0.0058 V inside (power_up_vdd_first, ff_cold) and 0.0065 V inside (power_up_vddio_first, ff_hot), and bias33 and bias18 moved by under 6 mV and 1 ns at the five corners (schematic). The power-up rows were not run again at the other corners.

**Benches.** The GO inverter crossed VDD/2 during the VDD ramp, so the GO time read as zero. Fix: GO is timed from after the supplies are up.

**HOLD stuck high in the 1.8 V mode.** In the whole circuit at tt the 1.8 V mode never toggled PAD: HOLD stayed at VDDIO with VDD present, so the P side was held off and NB was kept from VDDIO. The hold mirror's cascode took its gate from M, which sits near 0 V in the 1.8 V mode, and its PMOS cascode's gate VP sat only 0.7 V under HP. A 6:1 output mirror was tried first and reverted: with VDD absent its leakage lifted HB to 2.9 V at ff_hot and HOLD fell to 1.89 V. Fix: the NMOS cascode's gate at max(M, VDD) through two cross-connected PMOS, and a parallel lvt PMOS cascode with its gate at VMID, which opens in the 1.8 V mode only. HOLD now sits within 20 mV of VMID with VDD present in both modes and at VDDIO with VDD absent (a check deck of the detector alone at tt, ss_cold and ff_hot, schematic; ss_hot and ff_cold were run before the lvt cascode was added, and passed then).

**HOLD too high at low VDDIO in the 1.8 V mode.** With VDDIO and VDD both at 1.62 V and -40 C, the whole circuit's 1.8 V mode never toggled PAD, because HOLD sat at 0.55-0.76 V and held the P legs off (top18, ss_cold, schematic). The detector alone showed it too, with HOLD at 1.14 V and HB at 0.73 V at ss_cold and HOLD at 1.61 V and HB at 0.59 V at sf_cold (bias18, schematic). Cause: the mirror diode XMHD needs 0.97 V there, which leaves HP at 0.65 V, and the lvt cascode XMHP2 with its gate at VMID (near 0 V) then had 0.63 V of Vsg, under its threshold at -40 C. The stack carried about 3.5 uA, where HB needs 8 uA to reach VDDIO through its 100 kohm. Tried first: an lvt mirror (XMHD and XMHO at L=0.35 um). It brought HOLD to VMID at every corner, but with VDD absent the diode then dropped only 0.14 V on the bleeder current and XMHC sat at 2.24 V (bias33 with VDDIO first, ff_hot, schematic, against 1.98 V before), so it was reverted. Fix: an NMOS pass XMHN from HP to HM with its gate on GH. In the 1.8 V mode it has VDD on its gate and needs no headroom under HP, and in the 3.3 V mode HM sits near GH, so it adds no stress. XMHP2 was removed, as no figure moved without it. HOLD now sits within 3 mV of VMID with VDD present, in either supply order, and within 90 mV of VDDIO with VDD absent (3.55 V at ff_hot in the 3.3 V mode, as before), in both modes at the five corners and at sf and fs at both temperatures; HB is at 1.37 V at ss_cold and 1.30 V at sf_cold (bias18 and bias33, schematic). At the supply crossings (VDD 1.62 V with VDDIO 1.98 V, and the reverse) HOLD stays within 6 mV of VMID (bias18 at the five corners, schematic). The whole circuit toggles at ss_cold with no bit missed, 1.07 V/ns rising, 0.96 V/ns falling and 55.2 % duty (top18, ss_cold, schematic), and at sf_cold with 1.06 and 0.86 V/ns (top18, sf_cold, schematic). Its duty cycle at sf_cold is 56.6 %, over the 56 % limit, with the P code at its top value of 15 (open, outside the detector).

**Ramp comparator offset.** In mismatch sample 1 of the 1.8 V whole-circuit run at tt, RAMP stayed high with VDDIO still, so LOW and BIAS_OK were never set. Cause: T3 sat 1.18 % of VDDIO (21 mV at 1.8 V) under T4, against an offset sigma of 10.0 mV (the comparator alone with TF swept against T3, 60 samples at tt, schematic), where the lvt loads contribute as much as the pair. Fix: T3 now sits 1.5 % under T4 (24 mV at 1.62 V), the pair is 8/2 um and the loads 16/4 um, and the gain stage matches the loads' current density. The offset sigma is 3.8 mV, with a systematic part of -0.7 to -2.7 mV over the corners (the same sweep), so a still VDDIO leaves six sigmas at 1.62 V. XCF at 30 x 30 um keeps the ramp threshold close to what it was: on a 1.2 V/us ramp RAMP now falls at 1.86 V at tt and 2.25 V at ss_cold, against 2.02 and 2.43 V before (a check deck of the detector alone, schematic). The tail current is doubled so the decision stays quick. All ten mismatch samples of the 1.8 V whole circuit now set BIAS_OK, and READY rises 0.81-0.98 us after RESETn with no bit missed (top18, tt, 10 samples, schematic). After a 200 ns VDDIO ramp BIAS_OK rises 18-48 ns later than before (653 ns against 620 ns at tt, 777 against 743 ns at ss_hot, a check deck with the whole circuit's supply ramps, schematic). In the 3.3 V whole circuit at ss_hot READY now comes 50 ns later into the data pattern (1.32 against 1.27 us after RESETn), and the cascode well figure reads 0.24 V against 0.0007 V, under its 0.4 V limit (top33, ss_hot, schematic). Tried on the way:
- A 16/4 um pair with 8/4 um loads and gain stage gave 2.5 mV of sigma, but RB flipped 255 ns after TF crossed T3, and bias_start18 rose to 0.87 us (bias18, ss_cold, schematic). The 4/1 um gain stage and the doubled tail fixed the speed.
- The 16/4 um pair's gate charge lifted T3 and T5 by 0.1 V as VDD came up with VDDIO absent, so RAMP and OK33 pulsed and nodes inside the LOW and BIAS_OK gates reached 2.08-2.13 V (bias33 at tt with its waveforms written and method=gear, schematic, against 1.85 and 1.81 V before). A 0.8 pF capacitor on T3 only cut the lift to 75 mV. The 8/2 um pair carries a quarter of that charge, and XMR7 and XMK7 now hold RAMP high and OK33 high while VDDIO is absent, so neither has an edge when VDD comes up.
- Holding RAMP low instead (on RO), and a tail switch on VPB, both let LOW pulse when VPB fell during the VDDIO ramp, and the BIAS_OK gate's Q1 fell to -0.3 V (2.14-2.17 V, same run at tt). Holding OK33 low gave an edge as VDD came up (2.07 V).
- T3 2 % under T4 with a 36 x 36 um XCF kept the ramp threshold but delayed BIAS_OK after the 200 ns ramp by 48-155 ns (109 ns at tt), which the whole circuit's READY would inherit.
- 16/8 um loads raised RA at ff_hot until the pair had no Vds at VDDIO 1 V, so RAMP fell when XMR7 let go, LOW pulsed and the BIAS_OK gate reached 2.10 V (bias33, ff_hot, method=gear, schematic, against 1.99 V before).
No device of the detector now exceeds 2.0 V in the 3.3 V mode where it stayed under 2.0 V before (bias33 at the five corners with VDD first and VDDIO first, method=gear, schematic). XMLP3 reaches 2.056 V at ff_cold, against 2.049 V before, as VDD comes up.

**VMID slow to fall in the 1.8 V mode.** At fs_cold VMID came back up to 0.35 V after LOW rose and settled 0.93 us after the VDDIO ramp (bias18, fs_cold, schematic), close to the 1 us of bias_start18. Cause: XMSN1 had its gate on M, 0.73 V there, so it discharged VN and XMNO's gate only slowly against XMBN. Fix: its gate on GH, which is VDD in the 1.8 V mode and M in the 3.3 V mode. bias_start18 is now 0.06-0.23 us over the five corners, against 0.13-0.60 us before (bias18, schematic), and at most 0.17 us at sf and fs.

**Quiescent current over 1 mA at ff_cold.** The IOSW translator, a copy of the HOLD translator, brought its 1 Mohm bleeder along, and the current it draws through the stack, mirrored twice into WB, took the detector from under 1 mA to 1.0005 mA at ff_cold (bias33, sign-off run of 2026-12-24, schematic). Removing the bleeder gave 0.993 mA, but the sign-off run that followed showed why it is there: with nothing defining it, WL floated up to the cascode's gate level and put 2.16 V across XMWQ at ff_cold in top33 and 2.21 V in the VDD-first power-up (sign-off run of 2026-12-24, schematic blocks). Fix: the bleeder back at 3 Mohm (l=2670 um), a third of its current.

## VREF monitor

**Threshold too close to VREF.** The first monitor, a long 1/1 um NMOS on VREF against a 1 uA PMOS load, flagged VREF as missing below 0.64-0.73 V over the corners, only 0.17 V under the 0.9 V reference at ss_cold. Fix: a 2/0.5 um lvt NMOS, which trips at 0.46-0.58 V (`benches/vref_monitor.sp`, five corners, schematic), under the ramp comparators' own trip level.

## Layout

**li enclosure of licon.** The first drawn transistor failed li.5 in both decks: the li strips ended flush with the licon arrays. Fix: li runs 0.08 um past the first and last licon of each strip and bar.

**Implant notches between blocks.** Legs drawn as separate blocks 0.6 um apart left p+ implant gaps of 0.35 um (psdm.1, 0.38 um). Fix: one implant over each row of blocks.

**Latch-up spacing.** A 45 um row of P switches with n taps only at its ends failed LU.3 (p-diffusion within 15 um of an n tap). Fix: a tap strip along each row's source bar, merged with it in met1.

**Single-finger gates.** A one-finger device's poly bar was only 0.15 um long, too short for its li (li.1), so its gate was left open and LVS lost it. Fix: the gate bar spans the whole device.

**Wells closer than the row gap.** The first drawing of the whole stage failed dnwell.2 (6.3 um) and nwell.2a (1.27 um) between neighbouring wells of a row. The gap was counted from each group's first tap, but an n-well reaches 0.4 um and an isolated ring 1.83 um further out. Fix: each group starts after its own well margin.

**Narrow resistor implant.** The 0.35 um res_high_po bodies failed rpm.1a, because rpm drawn 0.2 um around the poly is only 0.75 um wide (1.27 um minimum). Fix: rpm is at least 1.27 um wide, and resistors sit 2.2 um apart for the 0.84 um rpm spacing.

**Tracks beside the MIM plates.** Channel tracks 0.55 um from the capacitors failed capm.2b_a (1.2 um from a bottom plate to other met3) and Magic's capm.11 (1.34 um). Fix: the capacitor row's outline carries 1.3 um of met3 clearance, so the channels start beyond it.

**Ideal wire loads in the drawn cell.** LVS of the whole stage stops at the three ideal capacitors of the output stage schematic (CwPB, CwNB, CwPAD), which no layout can hold. With those lines taken out, the drawing matches (144 devices, 70 nets) and passes both DRC decks. They must leave the schematic now that the extracted netlist carries the real wiring.

**Peak device voltage of the drawn stage (open).** With its extracted netlist the stage missed stage_vpeak33: 2.34 V at code 15 (MN14, on Y) and 2.18 V at code 0 (MP2), against 1.98 V for the schematic (stage33, tt). In the 5 ns low half of the 200 Mb/s pattern NB no longer returned to VMID (1.94 V against 1.61 V, 2 ns after the fall), so the next rise lifted it to 2.98 V and Y followed. The cause is the wiring of the small sense and enable nets (PSH, PADLOH, PADHIH, ENHN, PSL, PADLOL, ENL and their neighbours), 50-100 fF each at first because every net that spans rows ran out to a trunk at the right edge of the cell. Those loads added to the schematic alone give 2.33 V (stage33, tt), while the extracted couplings of the cascodes and middle nodes alone (PAD to X 205 fF, PAD to Y 85 fF, and the PB, NB, X and Y loads) leave it at 1.96 V.
Attempt 1: the drain bars were moved off the diffusion (each drain strip rises in met2 past the gate to a bar beyond it) on every device. The result was 2.41 V, so this is kept only for the two cascodes, where it takes PAD to X from 223 to 205 fF.
Attempt 2: nets below the capacitors join on short met4 columns among their own stubs instead of the right-hand trunks, and the rows are ordered so that each sense chain sits in neighbouring rows. This brings those nets to 16-40 fF and the figure to 2.16 V (stage33, tt, extracted).
Attempt 3: small devices are placed first in every row. The loads hardly move (451 against 455 fF summed over eighteen logic nets) because what remains is spread over stubs, columns and the devices' own metal. The figure is 2.16 V at code 15 and 2.14 V at code 0 (stage33, tt, extracted), the best so far, and the row stays open there. NB and Y now stay under their schematic peaks (NB 2.61 V, Y 1.86 V). The worst devices have moved to the PAD sense pass MSL (PAD above PSL, whose 0.42 um keeper must now lift 24 fF) and to MN2 at code 0. The sense and enable chains must be sized for 20-40 fF of wire per net, with those loads estimated in the schematic.

**Resistor bodies on the substrate.** With the extracted stage in the whole circuit, the NB lift and PB dip resistors read 2.47 V from end to body (top33, tt, extracted). They were drawn on the p-substrate, so their body was VSS, while the schematic gives them VMID; LVS does not compare resistor bodies, so the difference passed. Fix: each group of resistors whose body is not VSS sits in an n-well tapped to that net, with the tap 0.85 um below the heads for the poly and implant spacing rules. The stage's worst device in the same run is then MN2 at 2.053 V.

**Fingers drawn other than the schematic's.** The drawn stack has MP2 in 10 um fingers and the N switches in 1.6-1.67 um fingers, where the schematic said 5 um and 3.2-5 um. LVS compares only the total width, so it passed. Fix: the schematic now gives the drawn finger counts (XMP2 nf=100, XMN11 nf=12, XMN13 nf=2, XMN14 nf=4, XMN15 nf=8) with their junction areas. This moved the fall at code 15 by 50 ps at ss_cold (stage33, schematic).

**Duty with the stage extracted.** With the extracted stage the whole circuit's 3.3 V duty cycle at ss_cold was 57.1 % against 49.1-49.7 % on the schematic (top33, ss_cold, extracted), later 60.5 % in the sign-off run, and 56.1 % in the 1.8 V mode (top18, ss_cold, extracted; 54.4-54.5 % on the schematic). In the stage alone at code 15 the rise came 0.11 ns earlier and the fall 0.25 ns later than on the schematic (stage33, ss_cold, 50 % points of the first edges). Before the first edge of the stage bench PB sat at 0.52 V against 0.70 V on the schematic. That is not where PB rests: at ss_cold the bias chain of PBL and PBG carries about 2 uA, and PBL was still falling by 4 mV/ns at 70 ns (1.05 to 0.97 V from 60 to 79 ns, stage33, ss_cold, extracted), since the wiring adds 120 fF to PBL and 64 fF to PBG; the whole circuit has 1.6 us before the data starts.
Attempt 1: the cause was found on the other side. In the alternating stretch NB stayed lifted through the 5 ns low (1.93 V at the next rise against VMID 1.48 V), because PADLOH, the PAD-high sense inverter, rose at 0.2 V/ns: with PAD low PSH stops at VMID + 0.58 V at ss_cold, which left the standard PMOS of that inverter about 0.9 V of Vsg, at its threshold, and the extracted wire on PSH and PADLOH (25 and 18 fF) slowed it further. The inverter's PMOS became a 3/0.35 um lvt device. The 3.3 V duty at ss_cold went from 60.5 to 53.8-56.0 % and the peak device voltage there from 2.50 to 2.20 V (top33, ss_cold, extracted); the stage alone went from 1.97-2.49 to 1.97-2.20 V over the corners (stage33, extracted). The 1.8 V mode, where NB sits at VDDIO, stayed at 56.1 %.
Attempt 2: 20 % more NB lift coupling on every leg, against the 273 fF of wire on NB. The fall came 0.05 ns later, not earlier (stage33, ss_cold, extracted), because the larger capacitors load the leg gates; reverted.
Attempt 3 (kept): one N code more where the P side saturates. At ss_cold the P code is 15 in both modes and the N code 13 (3.3 V) and 11 (1.8 V), so the rise has nothing left to give and the fall leads the duty. The N maps' offsets went from 30 to 28 (3.3 V) and 34 to 31 (1.8 V), two to three counts under the slew fit, which moves each corner's N code up by one or two. Duty is then 53.2-55.6 % (3.3 V) and 55.4 % (1.8 V) at ss_cold, 49.3-49.7 % and 51.0 % at tt (top33 and top18, extracted), and the 1.8 V mode holds 51.0-55.4 % with fall slews of 0.77-1.12 V/ns at all five corners (top18, extracted). At the tt crossings the 3.3 V duty is 45.3-48.4 % at low VDDIO and 55.4-55.6 % at high VDDIO, which had missed at 56.65 %.

**Whole-circuit runs with Magic's netlist.** Magic writes every finger group of a wide device as its own instance (603 MOS for the 144 of the schematic), and the whole circuit at tt took 360 s against about 180 s on the schematic (top33, tt, one run at a time). Fix: `make layout` merges instances with the same nets and sizes into one with `m` (`pislew/parallel.py`); the kit's mismatch scales with `w*mult`, so a merged device keeps the sigma of its whole area. The merged netlist gives the same stage33 figures as Magic's within 2 mV (2.144 / 2.165 V against 2.142 / 2.163 V, tt, extracted) and runs the whole circuit in 209 s against 178 s on the schematic (ngspice's own timing, tt).

## Whole circuit

**Each deck simulated twice.** In batch mode ngspice ran the `.tran` line again after the control block's `run`, doubling every whole-circuit run. Fix: the control block ends with `quit`.

**Too slow for the corner runs.** The first whole-circuit run took over 10 minutes at tt: a 20 ps step cap over 2 us, the sparse solver, and the trtol of 1 that ngspice sets when XSPICE devices are present. Fix: KLU, `xtrtol=7` (the analog default) and a 1 ns step cap, which the truncation-error control still refines on every edge; 90 s at ss_hot.

**Duty at the supply crossings.** With VDD 1.98 V and VDDIO 2.97 V at tt the duty cycle was 42.7%, and 40.6% at ss_cold: the N path, on VDD, ran faster than the P path, on VDDIO - VMID, as the second review of the plan predicted. Before the attempts below, top33 at tt gave 43.5-43.8% at VDD 1.98 V with VDDIO 2.97 V (low VDDIO) and 57.5-57.7% at VDD 1.62 V with VDDIO 3.63 V (high VDDIO), against 49.3-49.4% at the nominal supplies. From DATA to the edges that start PAD's rise and fall (PG1 falling, NG1 rising), the P path took 72, 349 and -236 ps longer than the N path in those three runs (top33, tt, schematic, the alternating stretch).

Attempt 1: the replica shifter and stages 1-5 of the N pre-driver moved onto VREP, a rail of their own that `replica_rail` takes from VMID through a PMOS switch in the 3.3 V mode and from VDD in the 1.8 V mode, with 10 pF of decoupling. In the 3.3 V mode VMID is VDDIO - VMID to within twice its error. The last stage stays on VDD, so the N legs keep the gate level that the N detector calibrates. The whole N path on VMID was tried first in a scratch deck of both paths with fixed codes (tt, schematic) and dropped: NG at VMID weakens the N legs, and the duty rose from 51.8 to 55.5% at the nominal supplies and from 43.9 to 57.4% at low VDDIO. With the split the N path took 51, 54 and 77 ps longer than the P path, and top33 at tt gave 50.5-50.7% (nominal), 47.5-47.9% (low VDDIO) and 55.9-56.0% (high VDDIO), with codes and slews as before. The paths now track, but the nominal case had moved by 1.2 points, because stages 2-3 of the N chain kept the long channels that had matched it against the P pre-driver when it ran from the higher VDD.

Attempt 2: stages 2-3 back to L = 0.15 um. The P path now takes 73, 110 and 25 ps longer than the N path (tt). With the GX capacitor described below, the duty cycle is (top33, schematic):

| corner | nominal | low VDDIO | high VDDIO | low VDDIO before | high VDDIO before |
|---|---|---|---|---|---|
| tt | 49.3-49.4 | 45.9-46.2 | 55.0 | 43.5-43.8 | 57.5-57.7 |
| ss_hot | 51.5-51.6 | 44.4-44.6 | 55.0-55.1 | 42.3-42.5 | 57.4-57.6 |
| ss_cold | 50.8-51.4 | 41.9-42.9 | 55.6-55.7 | 38.0-39.0 | 59.8-59.9 |
| ff_cold | 50.5-50.6 | 47.8-47.9 | 56.7 | 45.4-45.6 | 58.8-58.9 |
| ff_hot | 51.2 | 49.4-49.5 | 54.0-54.1 | 48.6-48.7 | 55.3-55.4 |

The "before" columns come from top33 on the previous cells at tt and from `make crossings` (`doc/crossings.md`) at the other corners. Slews, codes and READY times are as before, and so are the peak device voltages, except at high VDDIO: 2.217 V against 2.191 V at tt, in the P shifter (XMNKB, on the first data edge), and 2.28 V against 2.27 V at ff_hot, in a P enable shifter as the codes switch (XMNKA). Both are the shifter's own stack race. The 1.8 V mode at tt, where VREP is VDD, gives 50.9% against 51.7% in the last sign-off run, with the same slews (top18, schematic). The high-VDDIO crossing at ff_cold still misses by 0.7 points, but no row judges it there. What remains at the crossings is the rise against the fall, not the paths: the calibrated edges are 1.05 against 1.40 V/ns at low VDDIO and 1.40-1.45 against 1.14 V/ns at high VDDIO (tt), which moves the VDDIO/2 crossings by about 0.3 ns, and at ss_cold with low VDDIO 0.91-0.97 against 1.58-1.60 V/ns. Each detector moves its code the right way, but neither recovers the whole change of drive (tt, low VDDIO: P code 4 to 7, N code 9 to 7). At ss_cold with low VDDIO the duty stays under the window, outside the rows, which judge that crossing at tt only. Closing it needs codes that follow the drive more closely, not another change of the paths.

VREP is not quiet. The replica shifter's precharge pushes charge from VDD into its latch on VREP when VDD is the higher rail, and VREP swings from 1.73 to 1.82 V around VMID's 1.76 V at ff_hot (top33, schematic). GX, the well and gate-off level of the VDD switch, floats while VDD and VREP are within a threshold of each other, and VREP's steps kicked it through the switch's well to 1.999 V (XMGN drain to source, ff_hot). Fix: 0.85 pF from GX to VSS. The cell's worst pair is now 1.985 V, the Miller bump of its mode inverter, and duty and slews did not move (top33, ff_hot, schematic).

Attempt 3 (kept): the N detector's ramp capacitor. It was a PMOS capacitor to VDD, chosen because it thins with |Vtp| and so narrows the count spread over process, but it also thins with VDD. In the detector bench at tt the N count moved by only +5 and -5 of 51 for VDD 1.62 and 1.98 V, about 10 %, while the N legs' drive moves by about 18 % with their gate level, so the N code moved by two where four were wanted. The capacitor is now an NMOS capacitor to VSS of the P detector's size (52/8 um), and the count moves by +12 and -7 of 43 (detector bench, tt). At 62 um the count at ss_hot reached 94 and READY came 1.44 us after RESETn, after the top benches' alternating stretch had started, so the capacitor was cut to 52 um (80 counts at ss_hot). The N maps were refitted by `pislew.codemap.fit` on the detector-bench counts of the five corners to give every corner the N code it had before, and the fit (offset 20, gain 7 at 3.3 V; offset 18, gain 5 at 1.8 V) holds those codes for a count one either side, except at ss_cold (15 against 14 at 3.3 V) and in the 1.8 V mode at tt, ss_cold, ff_cold and ff_hot (8, 13, 3 and 6 against 9, 12, 2 and 5). At ff_cold with high VDDIO the N code is now 9 (5 before, 3 at the nominal supplies), and at ss_hot with low VDDIO 14 (15 before). The 3.3 V duty cycle there is 54.7-54.9 % (58.4 % before) and 45.4-46.2 % (43.6 % before), and at ss_hot with high VDDIO, where the N code stays at 15, 55.6-55.8 % (top33 at those points, stage extracted). The input buffer's data gate (see "Peak device voltage through power-up") had moved that last figure from 55.8 to 56.0 %, because its NOR delayed data_i's fall 25 ps more than its rise; its pull-down went from 3 to 4.5 um, which leaves 11-14 ps (ss_hot and tt).

**Duty at the 1.8 V supply crossings.** In the 1.8 V mode VREP was VDD, so the N path's early stages ran on VDD while the P path ran on VDDIO. From DATA to the input of each pre-driver's last stage, the N path took 153 and 318 ps longer than the P path at VDD 1.62 V with VDDIO 1.98 V (tt, ss_cold) and 232 and 400 ps less at VDD 1.98 V with VDDIO 1.62 V, and the duty cycle was 55.6 and 58.9 % and 46.1 and 43.7 % (the raw files of `make crossings` of 2026-12-23, alternating stretch, stage extracted). Fix: once the VDDIO detector has decided the 1.8 V mode (LOW), VREP is VDDIO, which in that mode is VDDIO - VMID just as VMID is in the 3.3 V mode. A copy of the HOLD translator turns LOW into IOSW in the VDDIO domain, so the VDDIO switch is off in the 3.3 V mode, while VDDIO ramps and while VDD is absent, and the VDD switch now holds VREP only until a mode is decided. The first version had one PMOS from VDDIO to VREP, and it saw 2.19 V from drain to source as VDD arrived after VDDIO (power_up_vddio_first, ss_cold, stage extracted); a second PMOS in series with its gate on VMID keeps the middle node a threshold over VMID. Both 1.8 V crossing rows are now met at the five corners, at 52.4-55.7 % (VDD 1.62 V with VDDIO 1.98 V) and 46.3-48.8 % (VDD 1.98 V with VDDIO 1.62 V), while the nominal 1.8 V duty, the 3.3 V figures at tt and both power-up peaks moved by under 5 mV or 0.1 points (top18 at the five corners, top33 at tt, power-up at their worst corners, runs of 2026-12-24, stage extracted).

**Duty at the high-VDDIO crossing with DATA toggling through calibration.** The whole-circuit decks held DATA low until 1.65 us, after READY, so no run calibrated while PAD toggled. In a deck that sends DATA at 200 Mb/s from just after RESETn release (`top33_busy`), PAD switching on the base legs lengthened the P ramp by one clock period at ss_hot with VDD 1.62 V and VDDIO 3.63 V (460 to 470 ns), the logic took P code 5 instead of 4, and the duty cycle was 56.2-56.7 % against 55.6-55.7 % with DATA quiet. At ss_cold at the same crossing the P code went from 5 to 6 and the duty cycle to 55.1-55.8 %. Cause: at VDD 1.62 V the N legs run out. Every N leg is on from an N count of 54, and ss_hot counts 79, so the fall stays at 0.98 V/ns while the rise follows VDDIO (1.39-1.51 V/ns at P codes 4-5), and each P step moves the duty cycle by 0.6-2.0 points. With the codes held at ss_hot and that crossing (DATA quiet), P codes 1, 2 and 3 gave 50.3-50.7, 52.3-52.6 and 53.9-54.2 %. At ss_hot's own supplies P codes 8, 9 and 11 gave 48.5-48.8, 49.2-49.5 and 50.8-51.0 %, with the rise at 1.02-1.06 V/ns at code 8 (whole circuit with the legs held at those codes after READY, stage extracted, runs of 2026-12-25).
Attempt 1: in the 3.3 V mode the logic takes P steps off for an N count past 63 (three steps at 77-81), so only ss_hot moved. There the crossing gave P code 1 and 50.3-50.7 % with DATA quiet, P code 2 and 51.9-52.3 % with DATA toggling, and ss_hot's own supplies P code 8 and 48.5-48.8 %. ss_cold, at 60 counts, kept 55.1-55.8 % with DATA toggling. The logic then missed setup in the flow by 1.3-1.5 ns at the slow corner, because the trade's map and subtraction sat in the same clock period as the code maps. The maps now run in two register stages ahead of the choices and the subtraction.
Attempt 2 (kept): one P step off for every eight counts past the 54 at which every N leg is on, so ss_cold (60 counts) gives up one step and ss_hot (79) three. At VDD 1.62 V with VDDIO 3.63 V the duty cycle is now 52.1-52.5 % at ss_cold (P code 4) and 53.3-54.1 % with DATA toggling (P code 5), and ss_hot is as in attempt 1. At ss_cold's own supplies the P code is 14 instead of 15, the rise 0.92-1.07 V/ns against 0.96 V/ns at worst before, and the duty cycle 49.6-52.3 %. No other corner or crossing of `make crossings` counts past 57, and the low-VDDIO crossing, where the N count is 51 at ss_hot, did not move (`make crossings` of 2026-12-25, which now runs `top33_busy` at the high-VDDIO crossing at every corner). The peak device voltage at those points did not rise: 2.17 V at ss_cold and 2.18 V there with high VDDIO (2.18 and 2.20 V before), 2.09 V at ss_hot (2.13 V in the last sign-off run) and 2.39 V there with high VDDIO, as before. On the schematic ss_hot went from 2.02 to 2.05 V (MP2), under that row's worst of 2.14 V at ff_cold. The flow's setup slack is 1.054 ns at the slow corner. At the skewed corners on the schematic, fs_hot counts 69 and gives up two P steps, for 46.2-46.6 % (sign-off run of 2026-12-25, `signoff/schematic.toml`), and sf_hot counts 59 and gives up one.

**Peak device voltage in operation (open).** vpeak33 is judged from RESETn release on, over every device, with the stage extracted. Its history in the sign-off runs of this tree: 2.02-2.50 V over the corners (2.13 V at tt) with the stage first extracted, where the stage's PAD-high sense (ss_cold), the P level shifter's stack race (tt and ff_cold, 2.36 V) and core gates led.
Attempt 1: the level shifter's MNC as a diode ("Stack collapse under a high latch node", attempt 1). It removed the race, but broke the replica and 1.8 V instances, and was reverted.
Attempt 2: the stage's PAD-high sense inverter on an lvt PMOS ("Duty with the stage extracted", attempt 1), 2.50 to 2.20 V at ss_cold (top33, extracted).
Attempt 3: the level shifter's diode cascode with a low-mode pull path and a sensed finish ("Stack collapse", attempt 6), which takes the shifters under 2.0 V at the nominal supplies. With it vpeak33 is 2.01 V at tt and 2.18 V at ss_cold (sign-off run in CI on a clean clone, extracted). The worst devices are then the stage's MN2 at the start of a fall at ss_cold, the detector comparators' XM7 at ff_cold (2.16 V) and the non-overlap NOR at ff_hot (2.09 V).
Attempt 4: the pre-drivers' devices that hold a disabled leg's gate (0.42 um) were widened to their data devices. Y and NB kick a disabled N gate at every edge, and the weak hold let NG5 fall 0.24 V under VSS at ff_cold (XMP65B 2.22 V drain to bulk, top33 on the schematic). The N pre-driver no longer appears among the worst devices (top33, ff_cold, ff_hot and ss_cold, extracted); vpeak33 is 2.16 V at ff_cold and 2.09 V at ff_hot, from the comparator and the non-overlap stage. What remains is the 20 mV of headroom that VDD 1.98 V leaves a core gate (see "Miller bumps of ordinary gates") and the stage at the slow corners, so the row stays open at 2.01-2.18 V.

**Peak device voltage through power-up (open).** The power-up benches judge every device from time zero in both supply orders, with DATA alternating from the moment VDD is up. Before the attempts below they gave 1.94-2.20 V with VDD first (ss_hot, MN2 as VDDIO ramps) and 2.09-2.55 V with VDDIO first (ss_cold, the stage at 808 ns as VDD arrives, where the first data edges met PB still at VMID), stage extracted.
Attempt 1 (kept): DATA gated by BIAS_OK in the input buffer, a NAND in place of its first inverter, so that the N base leg holds PAD low until VMID and the mode have settled. With that alone the VDD-first run at ss_hot went from 2.20 to 2.08 V, now MN2's gate-source at 443 ns: with VDDIO at 2.1 V the stage's mode translator still read VMID (1.0 V) as absent, so the high domain took the 1.8 V side and held NB at VDDIO over a Y at 0. The translator's input and cascode went from 0.42/1 and 0.42/0.5 um to 0.84/0.5 um each, four and two times the current. With both changes VDD first gave 1.85-2.20 V and VDDIO first 1.86-2.12 V over the corners (1.85 V at ss_hot and 1.92 V at ss_cold, against 2.20 and 2.55 V; power-up benches at the five corners, stage extracted). The 2.20 V at ff_hot came at 801 ns, because BIAS_OK rose while DATA was high: PAD's first pulse lasted 3.5 ns, and its fall began before NB had been lifted.
Attempt 2 (kept): the gate became a latch that is transparent only while DATA is low, so that it opens and closes on a low bit and PAD's first pulse is a whole bit. VDD first at ff_hot went from 2.20 to 2.09 V, now the non-overlap stage's core overshoot at VDD 1.98 V (power_up_vdd_first, ff_hot, stage extracted). Over the five corners VDD first then gave 1.85-2.17 V and VDDIO first 1.86-2.13 V (power-up benches, stage extracted). The 2.17 V came with VDD first at ff_cold at 133 ns, before VDDIO had started: the stack node CLS of the stage's Y-clamp NAND sat at -0.19 V, because with PAD low and MODE33 low both its NMOS are off, and the VDD ramp had coupled it under VSS.
Attempt 3: a minimum NMOS from CLS to VSS, gated by PADLOL, to hold the stack node at 0 whenever PAD is low, which is when it floats; with PAD high its gate is low, so it draws nothing. VDD first at ff_cold went from 2.17 to 2.12 V, the non-overlap stage at 1,230 ns (power_up_vdd_first, ff_cold, stage extracted). But the drawn stage placed the new device away from the sense chain, and PADLOL, the PAD-low sense that starts PB's descent, gained 9 fF of wire (23 to 32 fF, extracted). The rise after a low bit then started later, and the 3.3 V duty cycle with VDD 1.98 V and VDDIO 2.97 V fell from 46.2-48.9 to 43.4-46.5 % at tt and from 45.4-46.2 to 43.9-45.4 % at ss_hot (`make crossings`, stage extracted). Reverted, since the row stays open at tt and the fast corners either way. What remains over 2.0 V: the Y-clamp NAND's stack node with VDD first at ff_cold (2.17 V, before VDDIO starts), and after RESETn release, in operation, the devices that vpeak33 and stage_vpeak33 judge with their own attempts: the stage at code 0 through calibration at tt (MN2 drain-source 2.09 V) and core gates at VDD 1.98 V at the fast corners (2.09-2.13 V). A stack-node keeper for CLS must take its gate from a net that no timing path shares.

**No calibration at ss_cold with VDD 1.62 V and VDDIO 3.63 V.** In an exploratory run at that crossing READY never rose. Not yet traced; it is outside the locked corners but inside the specification's ranges. It no longer happens: with the VREP rail and the mended VDDIO detector READY rises 1.04 us after RESETn at that crossing, with codes N 14 and P 5, no bit missed and 56.8-57.2 % duty (top33, ss_cold, extracted). Which change cured it was not traced.

**BIAS_OK pulses during the VDDIO ramp (open).** In the whole-circuit run at tt BIAS_OK is high from 0.21 to 0.29 us, while VDDIO is still ramping and VMID is not settled, then low until 0.55 us. It does no harm while RESETn is held low through the ramp, which the port table requires, but the detector should hold it low until VMID has settled.

**1.8 V mode too fast at ff_cold, 3.3 V duty low at ss_cold.** The first sign-off run gave a 1.8 V fall slew of 1.59 V/ns at ff_cold (base leg alone) and a 3.3 V duty cycle of 43.5% at ss_cold, where every P leg was on and the rise was still slow. Fix: the N base leg from 23 to 21 units and the P compensation unit from 5 to 6.5 um; the fall is now 1.40 V/ns and the duty 46.5%.

**Codes misread by the measurement.** The first whole-circuit figures gave both codes as 15 at tt: the post script summed every enable bit's weight whether the bit was high or not. Fix: only high bits count, and a test on a synthetic run with codes 5 and 10 now covers it. The enables themselves were right (N 4, P 2).

## Logic flow

**Detailed routing took 21 passes.** One metal spacing violation, between the `en_n[0]` pin and a power via at the right edge of the core, kept the router iterating for 157 s, with only 1.2 um between the core and the die edge. Fix: `CORE_MARGIN = 4`, after which routing is clean in four passes and about 60 s (`flow/run.sh`).

**The hot slow corner hid a setup failure.** With ss_100C_1v60 as the slow corner the setup slack read +0.70 ns, but on the same layout ss_n40C_1v60 gave -0.395 ns, since at 1.60 V this kit's cells are slower cold than hot. Fix: the cold library is the slow corner and `SETUP_SLACK_MARGIN = 0.3`, so the flow repairs the count-to-code arithmetic (`count_p` to `en_p`, about 9 ns at the slow corner) to +0.692 ns.
