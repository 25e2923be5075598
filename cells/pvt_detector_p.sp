* pvt_detector_p: times a MOS-capacitor ramp charged by a mirrored replica of one P leg
.subckt pvt_detector_p GO CLK VREF PTRIP VDDIO VMID VDD VSS
* junction areas: as=ad=0.29*w, ps=pd=2*(w+0.29*nf) for w total width and nf fingers
* 3.3 V mode: G3 is one NMOS Vgs under VMID (about 1 V), so X sits near 2.3 V (1.6-2.0 V under
* VDDIO, MP1 saturated as in a leg mid-edge) and Z, PD stay in 0..VDD; every pair is under 2.0 V
* once VMID is in its window. In 1.8 V mode VMID is near 0, G3 is 0 and the stack sees about 1 V.
* The replica runs whenever VMID is up (about 0.12 mA from VDDIO at tt); GO gates the mirror.
* GO buffer
XMG1 GOB GO VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; small load on GO
XMG2 GOB GO VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94   ; 2x for equal edges
XMG3 GOI GOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  ; drives the mirror switch and the clock gate
XMG4 GOI GOB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  ; 2x for equal edges
* replica of one P leg between VDDIO and VMID: MP1 and the cascode MP2, gates at VMID (the on-level)
XMP1 X VMID VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; leg L, width scaled down
XMP2 Z G3 X X sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58            ; cascode replica, gate one Vgs under VMID as the stage drops it mid-edge; n-well follows X
* gate bias of the cascode, from VMID
XMNF VMID VMID G3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58          ; G3 one Vgs under VMID, from VMID so it holds without VDD
XMNS G3 Z VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58            ; sink for XMNF, a small copy of the replica current
XMND Z Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 as=4.64 ad=4.64 ps=34.32 pd=34.32       ; NMOS diode takes the replica current; lvt and wide: low Z, headroom in 1.8 V mode
* mirror into the ramp: NMOS copy 1:1, PMOS mirror from VDD 1:32 (1:23 in 1.8 V mode)
XMNM PD Z NG VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 as=4.64 ad=4.64 ps=34.32 pd=34.32      ; 1:1 copy of XMND
XMNG NG GOI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16           ; mirror off while GO is low, small drop
XMPD PD PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 as=18.56 ad=18.56 ps=132.6 pd=132.6      ; PMOS mirror input, lvt for headroom
XMPM RAMP PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58           ; output 1:32, sets the 3.3 V mode ramp time
XMPM2 RAMP2 PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=1 nf=1 as=0.232 ad=0.232 ps=2.18 pd=2.18     ; adds 40% in 1.8 V mode, where the replica has less headroom
XMPS RAMP M33 RAMP2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58           ; off in 3.3 V mode
* mode from VMID (near 0 in 1.8 V mode): M33 high in 3.3 V mode
XMV1 M33B VMID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42    ; VMID of 1.5-1.9 V may sit on its gate
XMV2 M33B VMID VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42    ; off when VMID is above VDD - |Vtp|
XMV3 M33 M33B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42    ; buffer
XMV4 M33 M33B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26    ; buffer
XMR RAMP GOB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58          ; holds the ramp at 0 while GO is low
XMC VSS RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=8 nf=8 as=15.08 ad=15.08 ps=108.6 pd=108.6        ; ramp capacitor, about 3.5 pF inverted; no VDD in it
XMCR VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=18 nf=4 as=4.64 ad=4.64 ps=34.32 pd=34.32        ; VREF filter: equal kickback on both inputs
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
* PTRIP buffer: OUT is cleared as soon as GO falls
XMA1 NA OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   ; no stack: a floating stack node was kicked under VSS as OUT cleared
XMA3 NA OUT VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94   ; 2x for equal edges
XMA5 PTRIP NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58         ; output inverter
XMA6 PTRIP NA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58         ; 2x for equal edges
Cw1 RAMP VSS 5f  ; wire estimate
Cw2 PD VSS 5f    ; wire estimate
Cw3 X VSS 3f     ; wire estimate
.ends pvt_detector_p
