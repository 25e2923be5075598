* Pislew stacked output stage: base + 4 binary switch legs a side into one cascode, dynamic cascode bias, middle-node clamps
.subckt output_stage PAD PG1 PG2 PG3 PG4 PG5 NG1 NG2 NG3 NG4 NG5 PDAT NDAT VMID VDDIO VDD VSS
* junctions: nf=1 as=ad=0.29*w ps=pd=2*(w+0.29); nf>=2 as=ad=0.29*w*(nf+2)/(2*nf) ps=pd=(nf+2)*(w/nf+0.29)
* units: P base 23 x 5 um, P legs 1 2 4 8 x 6.5 um (the slow corner needs the wider range);
* N base 21 x 1.2 um (1.8 V mode at ff_cold sets it), N legs 1 2 4 8 x 1.2 um
*
* --- P side: five switches MP1k (gate PGk, VMID..VDDIO) into one shared cascode MP2 (gate PB, n-well on X)
XMP11 X PG1 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=115 l=0.15 nf=24 as=18.1 ad=18.1 ps=132 pd=132                       ; base, 23 units: meets the window alone at the fast corner
XMP12 X PG2 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=1 as=1.89 ad=1.89 ps=13.6 pd=13.6                       ; 1 unit, binary weight
XMP13 X PG3 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=2 as=3.77 ad=3.77 ps=27.2 pd=27.2                        ; 2 units, binary weight
XMP14 X PG4 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=4 as=5.66 ad=5.66 ps=39.7 pd=39.7                       ; 4 units, binary weight
XMP15 X PG5 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=52 l=0.15 nf=8 as=9.43 ad=9.43 ps=68.3 pd=68.3                       ; 8 units, binary weight
XMP2 PAD PB X X sky130_fd_pr__pfet_01v8 w=1140 l=0.15 nf=228 as=167 ad=167 ps=1220 pd=1220                ; 6x all switches: X moves < 0.5 V from idle to full current
* --- N side: five switches MN1k (gate NGk, 0..VDD) under one shared cascode MN2 (gate NB, isolated p-well on Y)
XMN11 Y NG1 VSS VSS sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 nf=6 as=4.87 ad=4.87 ps=36.4 pd=36.4                         ; base, 21 units: 1.8 V mode fall at ff_cold alone
XMN12 Y NG2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 as=0.348 ad=0.348 ps=2.98 pd=2.98                        ; 1 unit, binary weight
XMN13 Y NG3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 as=0.696 ad=0.696 ps=5.38 pd=5.38                        ; 2 units, binary weight
XMN14 Y NG4 VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=1 as=1.39 ad=1.39 ps=10.2 pd=10.2                          ; 4 units, binary weight
XMN15 Y NG5 VSS VSS sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=2 as=2.78 ad=2.78 ps=20.4 pd=20.4                          ; 8 units, binary weight
XMN2 PAD NB Y Y sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 as=59.4 ad=59.4 ps=434 pd=434                              ; 9x all switches: Y moves < 0.45 V from idle to full current
* --- middle-node clamps to VMID, engaged by PAD's level only; they also supply MP2/MN2 leakage at rest (~100 uA)
XMCX X CLX VMID VMID sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58                          ; X to VMID while PAD low, 3.3 V mode; ~300 ohm holds X as PG1 pulls PB down
XMCY Y CLYN VMID VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=2.32 ps=17.2 pd=17.2                          ; Y to VMID while PAD high; n-well VDD suits both modes
*
* ===== low domain (0..VDD): mode, PAD sense, PB driver, Y clamp gate =====
* mode: M18L high when VMID < 0.2 V (1.8 V mode)
XMML1P M18L VMID VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                     ; long weak PMOS: low output for any VMID above 1.4 V
XMML1N M18L VMID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; minimum NMOS: pulls M18L low once VMID passes about 0.5 V
XMML2P M33L M18L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; minimum inverter, 2x PMOS for equal edges
XMML2N M33L M18L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; minimum inverter
* PAD sense: lvt NMOS pass with gate VMID gives min(PAD, VMID-Vt); keeper lifts PSL to VMID once PAD is high
XMSL PAD VMID PSL PSL sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58                      ; pass; isolated p-well on PSL; lvt so PSL passes 0.8 V at ss
XMKL PSL PADLOL VMID VMID sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                    ; keeper: PAD-PSL stays under 2 V; weak so PAD pulls PSL down
XMZL PSL M18L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                     ; 1.8 V mode: pass is off, hold PSL low
XMSLP PADLOL PSL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                   ; skewed low (~0.6 V): must trip below VMID-Vt
XMSLN PADLOL PSL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58  ; wide NMOS skews the sense inverter low, so PADLOL trips below VMID - Vt
XMSL2P PADHIL PADLOL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; minimum buffer, 2x PMOS for equal edges
XMSL2N PADHIL PADLOL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; minimum buffer
* PB: held near PBL (= VMID - Vsg of an MP2 replica) by a PMOS follower while PAD is low, on VMID once PAD is high; 0 V in 1.8 V mode
* set by PAD's level alone (no data timing), so PB already sits low when MP1 turns on
XMPE1PA ENLN PADLOL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; NAND of PAD low and 3.3 V mode; 2 um for a fast PB enable
XMPE1PB ENLN M33L VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; NAND pull-up, as its pair
XMPE1NA ENLN PADLOL PE1S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; NAND series pair, as the pull-ups
XMPE1NB PE1S M33L VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; NAND series pair
XMPE2P ENL ENLN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; drives the 60 um PB pull-up gate and the follower switch
XMPE2N ENL ENLN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; half the PMOS: ENL falls with the NAND rise
XMPBS3 PB M18L VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 as=2.9 ad=2.9 ps=21.2 pd=21.2                          ; 1.8 V mode: PB held at 0
XMPBU PB ENL VMID VMID sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 as=10.1 ad=10.1 ps=74.1 pd=74.1                      ; PB to VMID once PAD is high; holds PB as PG1 rises
XMPBR PBL PBL VMID VMID sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 as=18.8 ad=18.8 ps=138 pd=138                      ; MP2 replica at ~0.07 uA/um: MP2 leaks < 100 uA with X at VMID
XMPFR PBG PBG PBL PBL sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 as=18.8 ad=18.8 ps=138 pd=138                        ; follower replica, same size and current as MPF: PB = PBL
XMPBI PBG VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                       ; chain bias ~8 uA
XMPU PB PBL VMID VMID sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 as=18.8 ad=18.8 ps=138 pd=138                        ; mirror of MPBR: ~8 uA pull-up sets the follower current
XMPF FDP PBG PB PB sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 as=7.25 ad=7.25 ps=52.9 pd=52.9                           ; follower at 3x the density of MPFR: PB ~ PBL + 40 mV, part of MP2 DIBL at Vsd 1.7 V
* PB dip timed by MP1 itself: PG1's falling edge, through two kit MIM caps in series (each plate pair under 2 V),
* pulls PB down while X rises, cancelling the kick of X through MP2's gate-source capacitance (~1.5 pF)
XCP1 PG1 PM sky130_fd_pr__cap_mim_m3_1 w=18.7 l=18.7                                                                  ; 0.7 pF: sets the dip; tuned between codes 0 (drags X) and 15 (kick)
XCP2 PM PB sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5                                                                   ; 1.2 pF
XRPM PM VMID VMID sky130_fd_pr__res_high_po_1p41 l=2.5                                                                ; ~650 ohm: PM back at VMID ~1.5 ns after an edge
XMPFS FDP ENL VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 as=7.25 ad=7.25 ps=52.9 pd=52.9                        ; follower on only while PAD low, 3.3 V mode
XMPBC VMID PBG VMID VMID sky130_fd_pr__pfet_01v8 w=5 l=5 nf=1 as=1.45 ad=1.45 ps=10.6 pd=10.6                         ; ~0.2 pF on PBG: settles in ~25 ns at power-up
XMCLPA CLYN PADHIL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26                ; Yk clamps on while PAD high, 3.3 V mode
XMCLPB CLYN M33L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; NAND pull-up, as its pair
XMCLNA CLYN PADHIL CLS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; NAND series pair, as the pull-ups
XMCLNB CLS M33L VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; NAND series pair
*
* ===== high domain (VMID..VDDIO): mode, PAD sense, NB driver, X clamp gate =====
* mode: H follows VDDIO in 3.3 V mode; MMB (gate VDD, source VMID) pulls it low only when VMID is near 0
XMMK VDDIO H VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58                          ; MOS cap: H rises with VDDIO at power-up
XMMA H VMID VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                      ; weak pull-up, ~1 uA in 1.8 V mode
XMMC H VDDIO K K sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                          ; cascode: keeps MMB gate-drain under 2 V
XMMB K VDD VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                         ; long: off with VDD-VMID up to 0.5 V
XMMH1P M18H H VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; minimum inverter, 2x PMOS for equal edges
XMMH1N M18H H VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; minimum inverter
XMMH2P M33H M18H VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; minimum inverter, 2x PMOS for equal edges
XMMH2N M33H M18H VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; minimum inverter
* PAD sense: lvt PMOS pass with gate VMID gives max(PAD, VMID+Vt); keeper pulls PSH to VMID once PAD is low
XMSH PSH VMID PAD PSH sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58                      ; pass; n-well on PSH; lvt (L min 0.35) widens the sense window
XMKH PSH PADLOH VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42                    ; keeper: PSH-PAD stays under 2 V; weak
XMSHP PADLOH PSH VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58               ; skewed high: must trip above VMID+Vt
XMSHN PADLOH PSH VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; long weak NMOS skews the sense inverter high, against the 1.5 um PMOS
XMSH2P PADHIH PADLOH VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26  ; minimum buffer, 2x PMOS for equal edges
XMSH2N PADHIH PADLOH VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; minimum buffer
* NB: held near NBH (= VMID + Vgs of an MN2 replica) by an NMOS follower while PAD is high, on VMID once PAD is low; VDDIO in 1.8 V mode
* set by PAD's level alone, mirror of PB
XMNE1PA ENHN PADHIH VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; NAND of PAD high and 3.3 V mode; 2 um for a fast NB enable
XMNE1PB ENHN M33H VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; NAND pull-up, as its pair
XMNE1NA ENHN PADHIH NE1S VMID sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; NAND series pair, as the pull-ups
XMNE1NB NE1S M33H VMID VMID sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; NAND series pair
XMNE2P ENH ENHN VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58  ; drives the 24 um NB pull-down gate and the follower switch
XMNE2N ENH ENHN VMID VMID sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  ; half the PMOS: ENH falls with the NAND rise
XMNBUM NB M33H VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=1.74 ps=13.2 pd=13.2                     ; 1.8 V mode: NB held at VDDIO
XMNBD NB ENHN NBR VMID sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 as=5.22 ad=5.22 ps=37.7 pd=37.7                       ; NB to VMID once PAD is low; holds NB against NDAT's falling edge
XMNBDM NBR M33H VMID VMID sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 as=5.22 ad=5.22 ps=37.7 pd=37.7                    ; no reset in 1.8 V mode
XMNBI NBG VMID VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58                       ; chain bias ~40 uA
XMNFR NBG NBG NBH NBH sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 as=10.1 ad=10.1 ps=74.1 pd=74.1                       ; follower replica, same size and current as MNF: NB = NBH
XMND NB NBH VMID VMID sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 as=18.8 ad=18.8 ps=138 pd=138                        ; mirror of MNBR: ~40 uA pull-down sets the follower current
XMNF FDN NBG NB NB sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 as=10.1 ad=10.1 ps=74.1 pd=74.1                          ; follower: holds NB at NBH between edges, sources the rest of the kick
* NB lift timed by the data: NDAT rises with NG1, through a kit resistor (~60 ps delay) and two kit MIM caps in series
XRND NDAT NDATR VSS sky130_fd_pr__res_high_po_2p85 l=1.5                                                              ; ~200 ohm, body VSS: delays the lift to MN1 turn-on
XCN1 NDATR NM sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3                                                                     ; 0.6 pF
XCN2 NM NB sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3                                                                     ; 0.6 pF
XRNM NM VMID VMID sky130_fd_pr__res_high_po_1p41 l=5                                                                  ; ~1.3 kohm: NM back at VMID ~1.5 ns after an edge
XMNFS FDN ENHN VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 as=10.1 ad=10.1 ps=74.1 pd=74.1                  ; follower on only while PAD high, 3.3 V mode
XMNBR NBH NBH VMID VMID sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 as=18.8 ad=18.8 ps=138 pd=138                      ; MN2 replica at ~0.3 uA/um: MN2 leaks ~100 uA with Y just over VMID
XMNBC VMID NBG VMID VMID sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 as=2.9 ad=2.9 ps=20.6 pd=20.6                         ; ~0.9 pF on NBG (isolated p-well at VMID)
XMCHPA CHS PADHIH VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.487 ad=0.487 ps=3.94 pd=3.94             ; Xk clamps on while PAD low, 3.3 V mode
XMCHPB CLX M18H CHS VDDIO sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.487 ad=0.487 ps=3.94 pd=3.94  ; X clamp enable, series with MCHPA, 2x for the stack
XMCHNA CLX PADHIH VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; minimum NOR pull-down
XMCHNB CLX M18H VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42  ; minimum NOR pull-down
*
CwPB PB VSS 15f   ; wire estimate: PB across 70 um of cascode
CwNB NB VSS 15f   ; wire estimate: NB across 70 um of cascode
CwPAD PAD VSS 30f ; wire estimate: PAD bus to the pad
.ends output_stage

