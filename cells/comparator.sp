* comparator: clocked StrongARM latch with an SR output latch, 0..VDD
.subckt comparator INP INN CLK CLR OUT VDD VSS
* junction areas: as=ad=0.29*w, ps=pd=2*(w+0.29*nf) for w total width and nf fingers
* clock buffer: two inverters isolate CLK
XMC1 CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26     ; small input load on CLK
XMC2 CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94     ; 2x for equal edges
XMC3 CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58             ; drives tail and 2 precharge gates; a faster edge kicks CK over VDD
XMC4 CK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58             ; 2x for equal edges
* StrongARM core: precharged while CK is low, decides on its rising edge; no static current.
* The pair drains precharge through XM3 and XM4 to VDD - Vtn. A PMOS precharge there was
* kicked over VDD by CK's rising edge and overstressed the input pair.
XM1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32            ; input pair, large W*L for offset sigma under 5 mV
XM2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 as=2.32 ad=2.32 ps=18.32 pd=18.32            ; input pair, matched to XM1
XM0 TAIL CK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 as=1.16 ad=1.16 ps=9.16 pd=9.16             ; tail switch, strong for a fast decision
XM3 XP XN DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                ; latch NMOS, regeneration
XM4 XN XP DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58                ; latch NMOS, matched to XM3
XM5 XP XN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58               ; latch PMOS
XM6 XN XP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58               ; latch PMOS, matched to XM5
XM7 XP CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42          ; precharge of the outputs, small: its turn-off kicks XP over VDD
XM8 XN CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42          ; matched to XM7
* equal inverters isolate XP and XN from the state-dependent load of the SR latch (no hysteresis)
XMI1 S XP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26       ; S high when INP won
XMI2 S XP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94       ; 2x for equal edges
XMI3 R XN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26       ; R high when INN won
XMI4 R XN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.4872 ad=0.4872 ps=3.94 pd=3.94       ; matched to XMI2
* set-reset latch: two inverters, flipped by S or R through an NMOS pull-down. Both are low
* during precharge, so the latch holds. No series stack, so no internal node floats and
* gets kicked over VDD by OUT's edges.
XMS1 OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58          ; drives OUT and its load
XMS2 OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58      ; drives OUT
XMS3 OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   ; keeper, weak so that S wins
XMS4 OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   ; keeper
XMS5 OUTB S VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58            ; set: about 2x the keeper PMOS
XMS6 OUT R VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58         ; reset: overcomes the 1 um output PMOS
XMS7 OUT CLR VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58       ; clear while the clock is gated off, as XMS6
Cw1 XP VSS 1f   ; wire estimate
Cw2 XN VSS 1f   ; wire estimate
Cw3 OUT VSS 2f  ; wire estimate
.ends comparator
