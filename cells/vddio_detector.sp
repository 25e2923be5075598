* vddio_detector: mid-rail bias VMID, mode and bias-ready flags, and the P-side hold-off
.subckt vddio_detector VDDIO VDD VSS VMID MODE33 BIAS_OK HOLD LOW IOSW
* Junction areas: as=ad=0.29*w, ps=pd=2*(w+0.29*nf), w the total width.
* In the 3.3 V mode every device sits between VDDIO and VMID (or M), between VMID and VSS, or
* in 0..VDD; n-wells and isolated p-wells of the upper devices follow their source.

* VDDIO/2 reference
XRT VDDIO M M sky130_fd_pr__res_high_po_0p35 l=15            ; 18 kohm, body at M so neither end sees more than VDDIO/2
XRB M VSS VSS sky130_fd_pr__res_high_po_0p35 l=15            ; 18 kohm; Thevenin 9 kohm
XCMT M VDDIO M M sky130_fd_pr__nfet_01v8 w=640 l=5 nf=64 as=185.6 ad=185.6 ps=1317.12 pd=1317.12   ; 27 pF each way: M halves a fast VDDIO step as VMID does, and holds it while the bias sets up
XCMB VSS M VSS VSS sky130_fd_pr__nfet_01v8 w=640 l=5 nf=64 as=185.6 ad=185.6 ps=1317.12 pd=1317.12   ; matched to XCMT

* class-AB bias: VN one NMOS Vgs above M, VP one PMOS Vsg below it. The currents into and out
* of M come from one reference, so they cancel there whatever the two Vgs do over temperature.
XMBR1 BRP BRP VDDIO VDDIO sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58    ; lvt pair: the reference runs from a VDDIO of about 1 V
XRR1 BRP BRM BRM sky130_fd_pr__res_high_po_0p35 l=29.5       ; 33 kohm
XRR2 BRM BRN BRN sky130_fd_pr__res_high_po_0p35 l=29.5       ; 33 kohm: about 36 uA, split so each end stays under 2 V
XMBR2 BRN BRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; matched to its pair
XMBN VN BRP VDDIO VDDIO sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58         ; 36 uA into VN: slews VN and VP as fast as the ramp
XMNB VN VN M M sky130_fd_pr__nfet_01v8 w=80 l=0.35 nf=8 as=23.2 ad=23.2 ps=164.64 pd=164.64             ; 1:10.5 of XMNO; L=0.35 keeps DIBL at the follower's 1.8 V Vds near 12 mV
XMPB VP VP M M sky130_fd_pr__pfet_01v8_lvt w=380 l=0.5 nf=38 as=110.2 ad=110.2 ps=782.04 pd=782.04        ; 1:10.5 of XMPO; lvt and L=0.5 as XMPO
XMBS VP BRN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58            ; 36 uA out of VP, against XMPO's gate coupling to VMID
XRAN VDDIO VN VN sky130_fd_pr__res_high_po_0p35 l=500        ; 560 kohm pair: some bias before the mirror has headroom
XRAP VP VSS VSS sky130_fd_pr__res_high_po_0p35 l=500
* VN and VP ride on M rather than on VMID through the followers' gate capacitance
XCN VN M sky130_fd_pr__cap_mim_m3_1 w=32 l=32                ; 2 pF
XCP VP M VP VP sky130_fd_pr__nfet_01v8 w=95 l=5 nf=10 as=27.55 ad=27.55 ps=195.8 pd=195.8               ; 4 pF, isolated p-well at VP: small, so the bias sets up its Vsg within the ramp

* push-pull source followers, open loop
XMNO VDDIO VN VMID VMID sky130_fd_pr__nfet_01v8 w=840 l=0.35 nf=84 as=243.6 ad=243.6 ps=1728.72 pd=1728.72   ; sources VMID; wide for weak inversion, the most gm per uA
XMPO VSS VP VMID VMID sky130_fd_pr__pfet_01v8_lvt w=4000 l=0.5 nf=400 as=1160 ad=1160 ps=8232 pd=8232   ; sinks the P side's current; 0.3-0.8 mA class-AB current over the corners

* decoupling split between the rails: equal NMOS capacitors, so on a VDDIO ramp both halves
* see the same bias and VMID moves by exactly half
XMCT VMID VDDIO VMID VMID sky130_fd_pr__nfet_01v8 w=1500 l=5 nf=150 as=435 ad=435 ps=3087 pd=3087   ; 63 pF VDDIO to VMID, isolated p-well at VMID
XMCB VSS VMID VSS VSS sky130_fd_pr__nfet_01v8 w=1500 l=5 nf=150 as=435 ad=435 ps=3087 pd=3087       ; 63 pF VMID to VSS

* 1.8 V mode sinks, on while LOW is high
XMSV VMID LOW VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 as=11.6 ad=11.6 ps=82.32 pd=82.32        ; about 100 ohm: the P side's load at well under 0.2 V
XMSN1 VN GH SN SN sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; cascode at max(M, VDD): SN stays near M - Vth while off; VDD on its gate turns XMNO off quickly in the 1.8 V mode
XMSN2 SN LOW VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58         ; turns XMNO off against XMBN

* VDDIO taps (units of 8 kohm): T2 0.49, T 0.37, T5 0.25, T4 0.20, T3 0.187 of VDDIO
XRS1 VDDIO T2 T2 sky130_fd_pr__res_high_po_0p35 l=92.5       ; 13 units, 1.9 V at most
XRS2 T2 T T sky130_fd_pr__res_high_po_0p35 l=21.35           ; 3 units
XRS3 T T5 T5 sky130_fd_pr__res_high_po_0p35 l=21.35          ; 3 units
XRS4 T5 T4 T4 sky130_fd_pr__res_high_po_0p35 l=7.115         ; 1 unit
XRS5 T4 T3 T3 sky130_fd_pr__res_high_po_0p35 l=1.8   ; 0.34 unit with the contact heads: T3 1.5 % of VDDIO under T4, six offset sigmas of the ramp detector
XRS6 T3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=33.2   ; 4.65 units
XRU1 VDD U U sky130_fd_pr__res_high_po_0p35 l=88.9           ; 100 kohm
XRU2 U VSS VSS sky130_fd_pr__res_high_po_0p35 l=88.9         ; 100 kohm: U = VDD/2

* bias currents
XRBI VDD NB VSS sky130_fd_pr__res_high_po_0p35 l=140         ; 157 kohm, about 6 uA
XMBI NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58   ; bias reference diode
XMT3 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58   ; mirror of XMBI
XMBP PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; PMOS bias diode for the comparator tails

* mode: T = 0.36 VDDIO against VDD/2, so MODE33 is VDDIO > 1.39 VDD
XMT1 TL1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58             ; about 12 uA
XMA1 CA T TL1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58               ; L=1 for a small offset
XMA2 CO U TL1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; matched to XMA1
XMA3 CA CA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58          ; lvt for headroom at 1.62 V
XMA4 CO CA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; mirror of XMA3
XMI1 M33B CO VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; minimum inverter
XMI2 M33B CO VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94   ; 2x PMOS for equal edges
XMI3 MODE33 M33B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58   ; output driver, logic load
XMI4 MODE33 M33B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; 2x PMOS for equal edges

* VDDIO still rising: T3 against a delayed T4
XRF T4 TF TF sky130_fd_pr__res_high_po_0p35 l=60             ; 68 kohm
XCF TF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; with XRF, the taps and the pair's gates: a ramp reads as rising above about 0.65 VDDIO per us (tt)
XMRT TR PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; tail, twice XMBP: decides soon after VDDIO stops
XMR1 RA T3 TR TR sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58   ; lvt PMOS pair, works from an input of 0 V; 16 um2 for an offset sigma near 4 mV
XMR2 RO TF TR TR sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58   ; matched to XMR1
XMR3 RA RA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58   ; long lvt loads: little offset of their own, and the pair keeps some Vds at low inputs
XMR4 RO RA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58   ; mirror of XMR3
XMR5 RB RO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; gain stage at the load's current density: RO swings only up to TR
XMR6 RB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58              ; half the tail, so RB trips where the pair balances
XMR7 RB VPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   ; holds RAMP high while VDDIO is absent: the pair's gate charge lifts T3 as VDD comes up
XMI7 RAMP RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; minimum inverter
XMI8 RAMP RB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94   ; 2x PMOS for equal edges

* VDDIO present: T2 above an lvt threshold (VDDIO above about 0.9 V); VPB high while absent
XMV1 VPB T2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; lvt: trips near 0.9 V of VDDIO
XMV2 VPB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42         ; weak pull-up

* LOW = 1.8 V mode, decided once VDDIO is present and still: NOR of MODE33, RAMP and VPB
XMLP1 L1 MODE33 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58   ; NOR series PMOS, 3x for the stack
XMLP2 L2 RAMP L1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58   ; NOR series PMOS, 3x for the stack
XMLP3 LOW VPB L2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58   ; NOR series PMOS, 3x for the stack
XMLN1 LOW MODE33 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; minimum NOR pull-down
XMLN2 LOW RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; minimum NOR pull-down
XMLN3 LOW VPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; minimum NOR pull-down
* SET33 = 3.3 V mode and VDDIO still
XMSP1 S1 M33B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; NOR series PMOS, 2x for the stack
XMSP2 SET33 RAMP S1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; NOR series PMOS, 2x for the stack
XMSN3 SET33 M33B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; minimum NOR pull-down
XMSN4 SET33 RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; minimum NOR pull-down

* settled flags: OK33 when 0.52 VMID > 0.24 VDDIO; OK18 when VMID is under about 0.45 V
XRQ1 VMID VQ VQ sky130_fd_pr__res_high_po_0p35 l=82          ; 92 kohm: VQ = 0.52 VMID, so OK33 leaves VMID 4 % under VDDIO/2 for its load shift
XRQ2 VQ VSS VSS sky130_fd_pr__res_high_po_0p35 l=89          ; 100 kohm
XMKT TK PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; tail, mirror of XMBP
XMK1 KA T5 TK TK sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; lvt PMOS pair for inputs near 0.7 V
XMK2 KO VQ TK TK sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; matched to XMK1
XMK3 KA KA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; lvt load
XMK4 KO KA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; mirror of XMK3
XMK5 KN KO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58          ; gain stage, as in the ramp detector
XMK6 KN PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58   ; half the tail, as in the ramp detector
XMK7 KO VPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   ; holds OK33 high while VDDIO is absent, so the BIAS_OK gate sees no edge from T5 as VDD comes up
XMI9 KB KN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; minimum inverter
XMI10 KB KN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94   ; 2x PMOS for equal edges
XMI5 OK33 KB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; minimum inverter
XMI6 OK33 KB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94   ; 2x PMOS for equal edges
XMO1 OK18 VMID VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58   ; trips once VMID passes about 0.45 V
XMO2 OK18 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42        ; weak pull-up

* BIAS_OK = (SET33 and OK33) or (LOW and OK18), delayed about 80 ns
XMQ1 BRB SET33 Q1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; gate series NMOS
XMQ2 Q1 OK33 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; gate series NMOS
XMQ3 BRB OK18 Q2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26      ; OK18 on top: its fall would pull a floating Q2 under VSS
XMQ4 Q2 LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; gate series NMOS
XMQ5 BRB SET33 Q3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94   ; gate PMOS, 2x for the stack
XMQ6 BRB OK33 Q3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94   ; gate PMOS, 2x for the stack
XMQ7 Q3 LOW VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94   ; gate PMOS, 2x for the stack
XMQ8 Q3 OK18 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94   ; gate PMOS, 2x for the stack
XMI11 BR BRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; minimum inverter
XMI12 BR BRB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94   ; 2x PMOS for equal edges
XRD BR BD VSS sky130_fd_pr__res_high_po_0p35 l=90            ; 100 kohm
XMCD VSS BD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58           ; 0.8 pF
XMI13 BDB BD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; minimum inverter
XMI14 BDB BD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94   ; 2x PMOS for equal edges
XMI15 BIAS_OK BDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; drives BIAS_OK into the logic
XMI16 BIAS_OK BDB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94   ; 2x PMOS for equal edges

* HOLD: VDD's presence as a current into the VDDIO domain, so it needs no VDD to be high
XMHQ HL VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   ; about 30 uA once VDD is up, 6 uA at ss_cold
XRHL HL VSS VSS sky130_fd_pr__res_high_po_0p35 l=890         ; 1 Mohm bleeder: keeps the stack biased while VDD is absent
XMHC HM GH HL HL sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58              ; cascode at max(M, VDD), isolated p-well at HL
* GH = max(M, VDD): M in the 3.3 V mode, VDD in the 1.8 V mode, where M sits near 0 and would cut the cascode
XMHGD GH M VDD GH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42      ; passes VDD when VDD is the higher
XMHGM GH VDD M GH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42      ; passes M when M is the higher
XMHP HM VP HP HP sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58             ; cascode at VP (M - Vsg): in triode, so HM stays near HP and XMHC takes the rest
XMHN HP GH HM HM sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; the 1.8 V mode's path: VDD on its gate, where XMHP has no headroom at ss_cold; mostly off in the 3.3 V mode, HM near GH
XMHD HP HP VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; mirror diode, 1:2 with XMHO
XMHO HB HP VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58         ; 2:1 so HB clips at VDDIO in the 1.8 V mode too
XRHH HB VMID VMID sky130_fd_pr__res_high_po_0p35 l=89        ; 100 kohm: bleeder current leaves HB 0.15 V over VMID
XMHI1 HOLD HB VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; HOLD inverter, drives the P pre-driver gate
XMHI2 HOLD HB VMID VMID sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58      ; isolated p-well at VMID

* IOSW: LOW as a current into the VDDIO domain, a copy of the HOLD translator. It sits at VDDIO
* unless the 1.8 V mode is decided, so the replica rail's VDDIO switch is off in the 3.3 V
* mode, while VDDIO ramps and while VDD is absent
XMWQ WL LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   ; as XMHQ
XRWL WL VSS VSS sky130_fd_pr__res_high_po_0p35 l=2670        ; 3 Mohm bleeder: without it WL floated to 2.2 V over XMWQ; at 1 Mohm its current, mirrored into WB, took the detector over 1 mA at ff_cold
XMWC WM GH WL WL sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58              ; as XMHC
XMWP WM VP WP WP sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58             ; as XMHP
XMWN WP GH WM WM sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58             ; as XMHN, the path that carries it in the 1.8 V mode
XMWD WP WP VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58       ; as XMHD
XMWO WB WP VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58       ; as XMHO
XRWH WB VMID VMID sky130_fd_pr__res_high_po_0p35 l=89        ; as XRHH
XMWI1 IOSW WB VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; drives the VDDIO switch's gate
XMWI2 IOSW WB VMID VMID sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58      ; isolated p-well at VMID

Cw1 M VSS 20f     ; wire estimate
Cw2 VN VSS 20f    ; wire estimate
Cw3 VP VSS 20f    ; wire estimate
Cw4 HOLD VSS 20f  ; wire estimate
Cw5 LOW VSS 20f   ; wire estimate, to the replica rail
Cw6 IOSW VSS 20f  ; wire estimate, to the replica rail
.ends vddio_detector
