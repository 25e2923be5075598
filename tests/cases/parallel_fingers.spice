* two-finger groups of one cascode, an edge finger, a mirror pair and the wiring
.subckt stage PAD PB X VSS
X0 X PB PAD X sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X1 PAD PB X X sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X2 X PB PAD X sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.15
X3 X PB PAD X sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=1.45 ps=10.29 w=10 l=0.15
X4 PAD PB X X sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=1.45 ps=10.29 w=10 l=0.15
X5 X PB X VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X6 X PB X VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1 m=2
X7 X PB X VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X8 PAD VSS VSS sky130_fd_pr__res_high_po_0p35 l=5
Cw0 PAD X 2.05e-16
Cw1 PAD X 2.05e-16
.ends stage
