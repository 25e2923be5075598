* Pislew stacked output stage: base + 4 binary switch legs a side into one cascode, dynamic cascode bias, middle-node clamps
.subckt output_stage PAD PG1 PG2 PG3 PG4 PG5 NG1 NG2 NG3 NG4 NG5 PDAT NDAT MODE33 HOLD VMID VDDIO VDD VSS
* junctions: nf=1 as=ad=0.29*w ps=pd=2*(w+0.29); nf>=2 as=ad=0.29*w*(nf+2)/(2*nf) ps=pd=(nf+2)*(w/nf+0.29)
* units from the slew tables (pislew/tables.py): P base 80 um, legs 1 2 4 8 x 8.4 um (all 2.6x the base);
* N base 20 um, legs 1 2 4 8 x 1.6 um (all 2.2x). The fast corners land near code 2, the slow ones near 13.
*
* P switches into one shared cascode (n-well on X)
XMP11 X PG1 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 as=13 ad=13 ps=95.22 pd=95.22                       ; base, 9.5 units: ff in the 1.8 V mode stays under 1.5 V/ns to code 3
XMP12 X PG2 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 nf=2 as=2.44 ad=2.44 ps=17.96 pd=17.96                     ; 1 unit: ss_cold at 3.3 V reaches 1.0 V/ns by code 12
XMP13 X PG3 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 nf=4 as=3.65 ad=3.65 ps=26.94 pd=26.94                   ; 2 units, binary weight
XMP14 X PG4 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=33.6 l=0.15 nf=8 as=6.09 ad=6.09 ps=44.9 pd=44.9                     ; 4 units, binary weight
XMP15 X PG5 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=67.2 l=0.15 nf=16 as=11 ad=11 ps=80.82 pd=80.82                     ; 8 units, binary weight
XMP2 PAD PB X X sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=100 as=147.9 ad=147.9 ps=1049.6 pd=1049.6                              ; 5x all switches: X moves < 0.5 V from idle to full current

* N switches under one shared cascode (isolated p-well on Y)
XMN11 Y NG1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=12 as=3.383 ad=3.383 ps=27.39 pd=27.39                        ; base, 12.5 units: ff_cold in the 1.8 V mode stays under 1.5 V/ns to code 5
XMN12 Y NG2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 as=0.464 ad=0.464 ps=3.78 pd=3.78                       ; 1 unit: ss_hot at 3.3 V reaches 0.95 V/ns by code 13
XMN13 Y NG3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=2 as=0.928 ad=0.928 ps=7.56 pd=7.56                       ; 2 units, binary weight
XMN14 Y NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=4 as=1.392 ad=1.392 ps=11.34 pd=11.34                      ; 4 units, binary weight
XMN15 Y NG5 VSS VSS sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=8 as=2.32 ad=2.32 ps=18.9 pd=18.9                     ; 8 units, binary weight
XMN2 PAD NB Y Y sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 as=59.4 ad=59.4 ps=433.8 pd=433.8                          ; 9x all switches: Y moves < 0.45 V from idle to full current

* middle-node clamps to VMID, engaged by PAD's level only; they also carry MP2/MN2 leakage at rest (~100 uA)
XMCX X CLX VMID VMID sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58                          ; X to VMID while PAD low, 3.3 V mode; ~300 ohm holds X as the legs pull PB down
XMFX VDDIO NBH X X sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 as=10.15 ad=10.15 ps=74.06 pd=74.06                        ; X floor: sources X only below about VMID - 0.1 V, so it never fights a rising leg; 60 um holds ~0.6 mA of MP2 leakage at ff_hot
XMCY Y CLYN CYS VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=2.32 ps=17.2 pd=17.2                          ; Y to VMID while PAD high; n-well VDD suits both modes
XMCYS CYS YCG VMID VMID sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=2.32 ps=17.2 pd=17.2                       ; series switch, off while VDD is absent: CLYN then floats low and would take VMID into Y and PAD
XMCYG YCG VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                     ; YCG at 0 while VDD is up
XMCYU YCG VSS VMID VMID sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                      ; under 1 uA: YCG to VMID once VDD is gone

* ===== low domain (0..VDD): mode, PAD sense, PB driver, Y clamp gate =====

* mode
* M18L is high only while MODE33 is low and VMID sits near 0. On the VDDIO ramp VMID already
* follows VDDIO/2, so every 3.3 V protection stays on until MODE33 has decided.
XMML1P VMLO VMID VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                    ; long weak PMOS: low output for any VMID above 1.4 V
XMML1N VMLO VMID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                 ; minimum NMOS: VMLO falls once VMID passes about 0.5 V
XMML2P VMHI VMLO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26                 ; minimum inverter
XMML2N VMHI VMLO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                 ; minimum inverter
XMML3PA MLS MODE33 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.487 ad=0.487 ps=3.94 pd=3.94               ; NOR, series pull-up 2x
XMML3PB M18L VMHI MLS VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.487 ad=0.487 ps=3.94 pd=3.94                ; NOR, series pull-up 2x
XMML3K MLS VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                        ; ~1 uA bleeder: MLS would float above VDD once MODE33 has kicked it
XMML3NA M18L MODE33 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                      ; 2 um: holds M18L at 0 against MPBS3's gate-drain coupling from PB
XMML3NB M18L VMHI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                        ; as its pair
XMML4P M33L M18L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26                 ; minimum inverter
XMML4N M33L M18L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                 ; minimum inverter
* static translator for the mode: VMID's presence as a current, mirrored into VMID..VDDIO against a weak pull-down
XMTI MTS VMID VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26                       ; input on VMID, not M33L: on whenever VMID sits near VDDIO/2, so the 3.3 V side holds while VDD ramps; 4x the l=1 input, so that on a VDDIO ramp it wins by VMID 0.8 V at ss_hot
XMTC MTD VMID MTS MTS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26                       ; as wide as the input; cascode, gate VMID: MTS stays under VMID - Vt; isolated p-well on MTS; off in the 1.8 V mode
XMTD MTD MTD VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                         ; mirror diode, wide so Vsg stays under 1.6 V at ff_cold
XMTB MTD VDDIO VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                      ; ~5 uA bleed: holds MTD a diode drop under VDDIO while the input is off, else MTC sees VDDIO - MTS
XMTM MTH MTD VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                         ; mirror 1:1
XMTL MTH VDDIO VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                      ; pull-down between the bleed and the on current (about 3x either way)
XMTH1P MTHN MTH VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26                ; minimum inverter, 2x PMOS for equal edges
XMTH1N MTHN MTH VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                  ; minimum inverter
XMTH2P M33HR MTHN VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26              ; minimum inverter, 2x PMOS for equal edges
XMTH2N M33HR MTHN VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                ; minimum inverter

* PAD sense: lvt NMOS pass with gate VMID gives min(PAD, VMID-Vt); keeper lifts PSL to VMID once PAD is high
XMSL PAD VMID PSL PSL sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58                      ; pass; isolated p-well on PSL; lvt so PSL passes 0.8 V at ss
XMKL PSL PADLOL VMID VMID sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                    ; keeper: PAD-PSL stays under 2 V; weak so PAD pulls PSL down
XMZL PSL M18L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                     ; 1.8 V mode: pass is off, hold PSL low
XMSLP PADLOL PSL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26                  ; trips near 0.8 V, under VMID-Vt at ss_cold, so PB starts down early in a slow fall
XMSLN PADLOL PSL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58                   ; sense inverter pull-down
XMSL2P PADHIL PADLOL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26              ; minimum buffer, 2x PMOS for equal edges
XMSL2N PADHIL PADLOL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42              ; minimum buffer

* PB enable
* PB is held near PBL (VMID less the Vsg of an MP2 replica) by a PMOS follower while PAD is low,
* and sits on VMID once PAD is high. PAD's level alone sets it, so PB is already low when the legs turn on.
XMPE1PA ENLN PADLOL VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58                   ; NAND of PAD low and 3.3 V mode; 3 um for a fast PB enable
XMPE1PB ENLN M33L VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58                     ; NAND pull-up, as its pair
XMPE1NA ENLN PADLOL PE1S VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58                  ; NAND series pair, as the pull-ups
XMPE1NB PE1S M33L VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58                     ; NAND series pair
XMPE2P ENL ENLN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=1.74 ps=13.2 pd=13.2                       ; drives 100 um of gate (PB pull-up and follower switch) in ~150 ps
XMPE2N ENL ENLN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58                       ; half the PMOS: ENL falls with the NAND rise

* PB bias
XMPBS3 PB M18L VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 as=2.9 ad=2.9 ps=21.2 pd=21.2                          ; 1.8 V mode: PB held at 0
XMPBU PB ENL VMID VMID sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 as=10.1 ad=10.1 ps=74.1 pd=74.1                      ; PB to VMID once PAD is high; holds PB as the legs' gates rise
XMPBR PBL PBL VMID VMID sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 as=18.8 ad=18.8 ps=138 pd=138                      ; MP2 replica at ~0.07 uA/um: MP2 leaks < 100 uA with X at VMID
XMPFR PBG PBG PBL PBL sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 as=18.8 ad=18.8 ps=138 pd=138                          ; follower replica, same size as MPF at a third of its current
XMPBI PBG VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                       ; chain bias ~8 uA
XMPU PB PBL VMID VMID sky130_fd_pr__pfet_01v8 w=360 l=0.15 nf=72 as=53.65 ad=53.65 ps=391.46 pd=391.46                  ; 3x mirror of MPBR: ~24 uA pull-up sets the follower current
XMPF FDP PBG PB PB sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 as=18.8 ad=18.8 ps=138 pd=138                             ; follower at 3x the density of MPFR (same size, 3x current): PB ~ PBL + 40 mV, part of MP2 DIBL at Vsd 1.7 V; 120 um takes PB down within a 5 ns low
XMPFS FDP ENL VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 as=18.8 ad=18.8 ps=138 pd=138                          ; follower on only while PAD low, 3.3 V mode
XMPBC VMID PBG VMID VMID sky130_fd_pr__pfet_01v8 w=5 l=5 nf=1 as=1.45 ad=1.45 ps=10.6 pd=10.6                         ; ~0.2 pF on PBG: settles in ~25 ns at power-up

* PB dip, one coupling pair per leg
* Each leg's own falling gate pulls PB down through two kit MIM caps in series (each plate pair under
* 2 V), cancelling the kick of X through MP2's gate-source capacitance. Sized with the leg (1.8 fF of
* series coupling per um of switch), so the dip follows the enabled drive; a disabled leg couples nothing.
XCP11 PG1 PM1 sky130_fd_pr__cap_mim_m3_1 w=10.52 l=10.52                                                                ; 0.23 pF, base leg
XCP21 PM1 PB sky130_fd_pr__cap_mim_m3_1 w=13.77 l=13.77                                                                 ; 0.39 pF
XRPM1 PM1 VMID VMID sky130_fd_pr__res_high_po_1p41 l=6                                                                  ; 1.7 kohm: PM1 back at VMID ~1 ns after an edge
XCP12 PG2 PM2 sky130_fd_pr__cap_mim_m3_1 w=3.29 l=3.29                                                                  ; 24 fF, 1 unit
XCP22 PM2 PB sky130_fd_pr__cap_mim_m3_1 w=4.34 l=4.34                                                                   ; 41 fF
XRPM2 PM2 VMID VMID sky130_fd_pr__res_high_po_0p35 l=16.1                                                            ; 16 kohm, same time constant
XCP13 PG3 PM3 sky130_fd_pr__cap_mim_m3_1 w=4.73 l=4.73                                                                  ; 48 fF, 2 units
XCP23 PM3 PB sky130_fd_pr__cap_mim_m3_1 w=6.21 l=6.21                                                                   ; 81 fF
XRPM3 PM3 VMID VMID sky130_fd_pr__res_high_po_0p35 l=7.6                                                             ; 8 kohm
XCP14 PG4 PM4 sky130_fd_pr__cap_mim_m3_1 w=6.76 l=6.76                                                                  ; 94 fF, 4 units
XCP24 PM4 PB sky130_fd_pr__cap_mim_m3_1 w=8.86 l=8.86                                                                   ; 0.17 pF
XRPM4 PM4 VMID VMID sky130_fd_pr__res_high_po_0p35 l=3.3                                                             ; 4 kohm
XCP15 PG5 PM5 sky130_fd_pr__cap_mim_m3_1 w=9.59 l=9.59                                                                  ; 0.19 pF, 8 units
XCP25 PM5 PB sky130_fd_pr__cap_mim_m3_1 w=12.66 l=12.66                                                                 ; 0.32 pF
XRPM5 PM5 VMID VMID sky130_fd_pr__res_high_po_1p41 l=7.4                                                             ; 2 kohm

* Y clamp gate
XMCLPA CLYN PADHIL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26                ; Y clamp on while PAD high, 3.3 V mode
XMCLPB CLYN M33L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26                 ; NAND pull-up, as its pair
XMCLNA CLYN PADHIL CLS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26               ; NAND series pair, as the pull-ups
XMCLNB CLS M33L VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26                  ; NAND series pair

* ===== high domain (VMID..VDDIO): mode, PAD sense, NB driver, X clamp gate =====

* mode, from the low domain through the translator
* HOLD (near VDDIO while VDD is absent) forces the 3.3 V side of every choice, because without VDD
* the translator reads M33L as low.
XMMH1PA MHS M33HR VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.487 ad=0.487 ps=3.94 pd=3.94            ; NOR, series pull-up 2x
XMMH1PB M18H HOLD MHS VDDIO sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.487 ad=0.487 ps=3.94 pd=3.94               ; NOR, series pull-up 2x
XMMH1NA M18H M33HR VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42              ; minimum NOR pull-down
XMMH1NB M18H HOLD VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42               ; minimum NOR pull-down
XMMH2P M33H M18H VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26              ; minimum inverter, 2x PMOS for equal edges
XMMH2N M33H M18H VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                ; minimum inverter

* PAD sense: lvt PMOS pass with gate VMID gives max(PAD, VMID+Vt); keeper pulls PSH to VMID once PAD is low
XMSH PSH VMID PAD PSH sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58                      ; pass; n-well on PSH; lvt (L min 0.35) widens the sense window
XMKH PSH PADLOH VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                    ; keeper: PSH-PAD stays under 2 V; weak
XMSHP PADLOH PSH VDDIO VDDIO sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58            ; skewed high, lvt: PSH stops at VMID+0.58 V at ss_cold, where a standard PMOS had ~0.9 V Vsg, near its Vt, and NB stayed lifted into the next rise
XMSHN PADLOH PSH VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                 ; long weak NMOS skews the sense inverter high
XMSH2P PADHIH PADLOH VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26          ; minimum buffer, 2x PMOS for equal edges
XMSH2N PADHIH PADLOH VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42            ; minimum buffer

* NB enable
* NB is held near NBH (VMID plus the Vgs of an MN2 replica) by an NMOS follower while PAD is high,
* sits on VMID once PAD is low, and on VDDIO in the 1.8 V mode. PAD's level alone sets it.
XMNE1PA ENHN PADHIH VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58               ; NAND of PAD high and 3.3 V mode; 2 um for a fast NB enable
XMNE1PB ENHN M33H VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                 ; NAND pull-up, as its pair
XMNE1NA ENHN PADHIH NE1S VMID sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                 ; NAND series pair, as the pull-ups
XMNE1NB NE1S M33H VMID VMID sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                   ; NAND series pair
XMNE2P ENH ENHN VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                   ; drives the 24 um NB pull-down gate and the follower switch
XMNE2N ENH ENHN VMID VMID sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58                     ; half the PMOS: ENH falls with the NAND rise

* NB bias
XMNBUM NB M33H VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=1.74 ps=13.2 pd=13.2                     ; 1.8 V mode: NB held at VDDIO
XMNBD NB ENHN NBR VMID sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 as=5.22 ad=5.22 ps=37.7 pd=37.7                       ; NB to VMID once PAD is low; holds NB against the legs' falling gates
XMNBDM NBR M33H VMID VMID sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 as=5.22 ad=5.22 ps=37.7 pd=37.7                    ; no reset in 1.8 V mode
XMNBI NBG VMID VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58                       ; chain bias ~40 uA
XMNFR NBG NBG NBH NBH sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 as=10.1 ad=10.1 ps=74.1 pd=74.1                       ; follower replica, same size and current as MNF: NB = NBH
XMND NB NBH VMID VMID sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 as=18.8 ad=18.8 ps=138 pd=138                        ; mirror of MNBR: ~40 uA pull-down sets the follower current
XMNF FDN NBG NB NB sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 as=10.1 ad=10.1 ps=74.1 pd=74.1                          ; follower: holds NB at NBH between edges, sources the rest of the kick
XMNFS FDN ENHN VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 as=5.8 ad=5.8 ps=42.32 pd=42.32                ; follower on only while PAD high, 3.3 V mode; 30 um so NB's rise does not kick Y over 2 V
XMNBR NBH NBH VMID VMID sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 as=18.8 ad=18.8 ps=138 pd=138                      ; MN2 replica at ~0.3 uA/um: MN2 leaks ~100 uA with Y just over VMID
XMNBC VMID NBG VMID VMID sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 as=2.9 ad=2.9 ps=20.6 pd=20.6                         ; ~0.9 pF on NBG (isolated p-well at VMID)

* NB lift, one coupling pair per leg
* Every leg lifts NB from its own gate, the base leg through a kit resistor (~60 ps, timed to MN11's
* turn-on), with 8.6 fF of series coupling per um of switch, so the lift follows the enabled drive.
* NDAT and PDAT drive nothing here: with every leg off, no data edge reaches a cascode gate.
XRND NG1 NDATR VSS sky130_fd_pr__res_high_po_2p85 l=1.5                                                               ; ~200 ohm, body VSS: delays the lift to MN11 turn-on
XCN11 NDATR NM1 sky130_fd_pr__cap_mim_m3_1 w=13 l=13                                                                  ; 0.34 pF, base leg
XCN21 NM1 NB sky130_fd_pr__cap_mim_m3_1 w=13 l=13                                                                     ; 0.34 pF
XRNM1 NM1 VMID VMID sky130_fd_pr__res_high_po_1p41 l=8.3                                                             ; 2.2 kohm: NM1 back at VMID ~1.5 ns after an edge
XCN12 NG2 NM2 sky130_fd_pr__cap_mim_m3_1 w=3.56 l=3.56                                                                ; 28 fF, 1 unit
XCN22 NM2 NB sky130_fd_pr__cap_mim_m3_1 w=3.56 l=3.56                                                                 ; 28 fF
XRNM2 NM2 VMID VMID sky130_fd_pr__res_high_po_0p35 l=28.4                                                            ; 27 kohm, same time constant
XCN13 NG3 NM3 sky130_fd_pr__cap_mim_m3_1 w=5.09 l=5.09                                                                ; 55 fF, 2 units
XCN23 NM3 NB sky130_fd_pr__cap_mim_m3_1 w=5.09 l=5.09                                                                 ; 55 fF
XRNM3 NM3 VMID VMID sky130_fd_pr__res_high_po_0p35 l=13.9                                                            ; 14 kohm
XCN14 NG4 NM4 sky130_fd_pr__cap_mim_m3_1 w=7.27 l=7.27                                                                ; 0.11 pF, 4 units
XCN24 NM4 NB sky130_fd_pr__cap_mim_m3_1 w=7.27 l=7.27                                                                 ; 0.11 pF
XRNM4 NM4 VMID VMID sky130_fd_pr__res_high_po_0p35 l=6.3                                                             ; 6.8 kohm
XCN15 NG5 NM5 sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3                                                                ; 0.22 pF, 8 units
XCN25 NM5 NB sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3                                                                 ; 0.22 pF
XRNM5 NM5 VMID VMID sky130_fd_pr__res_high_po_0p35 l=2.7                                                             ; 3.4 kohm

* X clamp gate
XMCHPA CHS PADHIH VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.487 ad=0.487 ps=3.94 pd=3.94             ; X clamp on while PAD low, 3.3 V mode
XMCHPB CLX M18H CHS VDDIO sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.487 ad=0.487 ps=3.94 pd=3.94                 ; X clamp enable, series with MCHPA, 2x for the stack
XMCHNA CLX PADHIH VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42               ; minimum NOR pull-down
XMCHNB CLX M18H VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                 ; minimum NOR pull-down

.ends output_stage
