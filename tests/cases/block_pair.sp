* two instances of one cell, for the block stress measurement
.subckt cell a b c
XM1 a b c c sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
XONE n1 n2 0 cell
XTWO n3 n2 0 cell
.end
