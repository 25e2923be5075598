* pvt_detector_n: times a MOS-capacitor ramp charged by a mirrored replica of one N leg
.subckt pvt_detector_n GO CLK VREF NTRIP VDD VSS
* junction areas: as=ad=0.29*w, ps=pd=2*(w+0.29*nf) for w total width and nf fingers
* GO buffer
XMG1 GOB GO VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; small load on GO
XMG2 GOB GO VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94   ; 2x for equal edges
XMG3 GOI GOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; drives the replica gate to a full VDD
XMG4 GOI GOB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  ; 2x for equal edges
* replica of one N leg: MN1 (gate at VDD while GO is high) under the cascode MN2 (gate at VDD)
XMN1 NX GOI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58      ; leg L, width scaled down
XMN2 RD VDD NX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58       ; cascode replica, gate at VDD
* PMOS mirror from VDD into the ramp capacitor
XMP3 RD RD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 as=18.56 ad=18.56 ps=132.6 pd=132.6       ; wide input: replica drain near 1 V, as a leg's mid-edge
XMP4 RAMP RD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58          ; output 1:32, lvt at L=1 for headroom and matching
XMR RAMP GOB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58         ; holds the ramp at 0 while GO is low
XMC VSS RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=8 nf=8 as=15.08 ad=15.08 ps=108.6 pd=108.6   ; ramp capacitor to VSS, about 3.5 pF inverted as in the P detector: a PMOS one on VDD thinned with VDD and hid half the legs' VDD dependence from the count
XMCR VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=18 nf=4 as=4.64 ad=4.64 ps=34.32 pd=34.32       ; VREF filter: equal kickback on both inputs
* comparator clocked only while GO is high, cleared while it is low. GO moves just after
* a rising CLK edge, so the first gated pulse starts late and the last one is cut short;
* the ramp is still near 0 at the first and the clear covers the last.
XMK1 GCB CLK NK1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; NAND2, CLK on top: NK1 then stays inside 0..VDD while GO is low
XMK2 NK1 GOI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; NAND2 stack
XMK3 GCB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; NAND2 pull-up
XMK4 GCB GOI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; NAND2 pull-up
XMK5 GCLK GCB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58        ; output inverter
XMK6 GCLK GCB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58        ; 2x for equal edges
XCMP RAMP VREF GCLK GOB OUT VDD VSS comparator
* NTRIP buffer: OUT is cleared as soon as GO falls
XMA1 NA OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; no stack: a floating stack node was kicked under VSS as OUT cleared
XMA3 NA OUT VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94   ; 2x for equal edges
XMA5 NTRIP NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58        ; output inverter
XMA6 NTRIP NA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58        ; 2x for equal edges
Cw1 RAMP VSS 5f  ; wire estimate
Cw2 RD VSS 5f    ; wire estimate
.ends pvt_detector_n
