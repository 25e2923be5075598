* two-level netlist with a known flattening
.subckt leg out g vio mid
XMP1 x g vio vio sky130_fd_pr__pfet_01v8 w=4 l=0.15 ; switch
XMP2 out mid x x sky130_fd_pr__pfet_01v8 $ cascode
+ w=4 l=0.15
.ends
.subckt stage pad pg vddio vmid
XL1 pad pg vddio vmid leg
XL2 pad pg vddio vmid leg
XC1 vmid 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Rw pad vmid 1k
.ends
VIO vddio 0 3.3
XDUT pad pg vddio vmid stage
.control
run
.endc
.end
