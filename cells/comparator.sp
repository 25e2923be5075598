* comparator: clocked StrongARM latch with an SR output latch, 0..VDD
.subckt comparator INP INN CLK OUT VDD VSS
* junction areas: as=ad=0.29*w, ps=pd=2*(w+0.29*nf) for w total width and nf fingers
* clock buffer: two inverters isolate CLK and give sharp edges to the latch
XMC1 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26     ; small input load on CLK
XMC2 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94     ; 2x for equal edges
XMC3 CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 as=0.58 ad=0.58 ps=5.16 pd=5.16             ; drives tail and 4 precharge gates
XMC4 CK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16             ; 2x for equal edges
* StrongARM core: precharged while CK is low, decides on its rising edge; no static current
XM1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32            ; input pair, large W*L for offset sigma under 5 mV
XM2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32            ; input pair, matched to XM1
XM0 TAIL CK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16             ; tail switch, strong for a fast decision
XM3 XP XN DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                ; latch NMOS, regeneration
XM4 XN XP DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                ; latch NMOS, matched to XM3
XM5 XP XN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58               ; latch PMOS
XM6 XN XP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58               ; latch PMOS, matched to XM5
XM7 XP CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58               ; precharge of the outputs
XM8 XN CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58               ; precharge of the outputs
XM9 DP CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58               ; precharge of the pair drains, no memory
XM10 DN CK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58              ; precharge of the pair drains, no memory
* equal inverters isolate XP and XN from the state-dependent load of the SR latch (no hysteresis)
XMI1 S XP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26       ; S high when INP won
XMI2 S XP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94       ; 2x for equal edges
XMI3 R XN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26       ; R high when INN won
XMI4 R XN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94       ; matched to XMI2
* SR latch of two NOR2: S sets OUT, R resets it, both low (precharge) holds
XMS1 NS1 OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58           ; NOR stack, 2x for the series pair
XMS2 OUT R NS1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58              ; NOR stack
XMS3 OUT R VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26       ; reset pull-down
XMS4 OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26    ; hold pull-down
XMS5 NS2 OUT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58            ; NOR stack
XMS6 OUTB S NS2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58             ; NOR stack
XMS7 OUTB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26      ; set pull-down
XMS8 OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26    ; hold pull-down
Cw1 XP VSS 1f   ; wire estimate
Cw2 XN VSS 1f   ; wire estimate
Cw3 OUT VSS 2f  ; wire estimate
.ends comparator
