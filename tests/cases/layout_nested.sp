* a stage with one nested cell and both comment styles
.subckt inner A B VDD VSS
XMP B A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pull-up
XMN B A MID MID sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ isolated
.ends inner
.subckt outer IN OUT VDD VSS
XI1 IN OUT VDD VSS inner
XR1 OUT IN VSS sky130_fd_pr__res_high_po_0p35 l=5 ; feedback
XR2 OUT VDD VDD sky130_fd_pr__res_high_po_0p35 l=2 ; body on a well
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cw OUT VSS 5f
.ends outer
