* predriver_n: six tapered inverters, legs 2-5 gated in the last stage
* Mirror of predriver_p. NG1 = DN, NGk = DN AND ENk (NOR of the fifth stage and NOT ENk):
* a disabled leg's gate is held low, its N leg off. NDAT = DN, ungated.
* Stages 1-5 run on VREP, the replica of the P side's supply (VDDIO - VMID), so that
* their delay follows predriver_p's when VDD and VDDIO part. The last stage stays on VDD:
* it sets the N legs' gate level, which the N detector calibrates on VDD.
* Stages 1-5 taper by about 2.3x from the last stage's input load (the six-stage chain from
* a minimum first stage); the last stage of each leg scales with that leg's gate load.
* Junction areas: nf=1, as=ad=0.29*w, ps=pd=2*(w+0.29); nf fingers (even) of width wf=w/nf:
* ad=0.29*wf*nf/2, as=0.29*wf*(nf/2+1), pd=2*(wf+0.29)*nf/2, ps=2*(wf+0.29)*(nf/2+1).
.subckt predriver_n DN EN2 EN3 EN4 EN5 NG1 NG2 NG3 NG4 NG5 NDAT VREP VDD VSS
* stage 1
XMN1 S1 DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ taper
XMP1 S1 DN VREP VREP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ taper
* stage 2
XMN2 S2 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 nf=1 as=0.131 ad=0.131 ps=1.48 pd=1.48 $ taper
XMP2 S2 S1 VREP VREP sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ taper
* stage 3
XMN3 S3 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1 as=0.304 ad=0.304 ps=2.68 pd=2.68 $ taper
XMP3 S3 S2 VREP VREP sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ taper
* stage 4
XMN4 S4 S3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ taper
XMP4 S4 S3 VREP VREP sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 nf=2 as=1.566 ad=0.783 ps=11.96 pd=5.98 $ taper
* stage 5
XMN5 S5 S4 VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=2 as=1.595 ad=0.797 ps=12.16 pd=6.08 $ taper
XMP5 S5 S4 VREP VREP sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=4 as=2.827 ad=1.885 ps=21.24 pd=14.16 $ taper
* stage 6, leg 1 (base leg, always on): inverter
XMN61 NG1 S5 VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ base leg gate and its lift pair (~0.2 pF): 150-250 ps edges
XMP61 NG1 S5 VDD VDD sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=2 as=2.465 ad=1.233 ps=18.16 pd=9.08 $ as the NMOS
* stage 6, leg 2: NOR(S5, NOT EN2), sized to 0.045 of leg 1
XMNE2 EB2 EN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ enable inverter, static
XMPE2 EB2 EN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ enable inverter, static
XMP62A X2 EB2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 nf=1 as=0.392 ad=0.392 ps=3.28 pd=3.28 $ enable, static; series pair 2x
XMP62B NG2 S5 X2 VDD sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 nf=1 as=0.392 ad=0.392 ps=3.28 pd=3.28 $ data, next to the output
XMN62A NG2 S5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ data pull-down
XMN62B NG2 EB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ holds a disabled leg low; static, as wide as the data pull-down, since Y and NB kick the gate at every edge (0.42 um let NG5 fall 0.24 V under VSS at ff_cold)
* stage 6, leg 3: NOR(S5, NOT EN3), sized to 0.09 of leg 1
XMNE3 EB3 EN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ enable inverter, static
XMPE3 EB3 EN3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ enable inverter, static
XMP63A X3 EB3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 nf=1 as=0.783 ad=0.783 ps=5.98 pd=5.98 $ enable, static; series pair 2x
XMP63B NG3 S5 X3 VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 nf=1 as=0.783 ad=0.783 ps=5.98 pd=5.98 $ data, next to the output
XMN63A NG3 S5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 nf=1 as=0.157 ad=0.157 ps=1.66 pd=1.66 $ data pull-down
XMN63B NG3 EB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.54 l=0.15 nf=1 as=0.157 ad=0.157 ps=1.66 pd=1.66 $ holds a disabled leg low; static, as wide as the data pull-down, since Y and NB kick the gate at every edge (0.42 um let NG5 fall 0.24 V under VSS at ff_cold)
* stage 6, leg 4: NOR(S5, NOT EN4), sized to 0.18 of leg 1
XMNE4 EB4 EN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ enable inverter, static
XMPE4 EB4 EN4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ enable inverter, static
XMP64A X4 EB4 VDD VDD sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 nf=2 as=1.566 ad=0.783 ps=11.96 pd=5.98 $ enable, static; series pair 2x
XMP64B NG4 S5 X4 VDD sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 nf=2 as=1.566 ad=0.783 ps=11.96 pd=5.98 $ data, next to the output
XMN64A NG4 S5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.08 l=0.15 nf=1 as=0.313 ad=0.313 ps=2.74 pd=2.74 $ data pull-down
XMN64B NG4 EB4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.08 l=0.15 nf=1 as=0.313 ad=0.313 ps=2.74 pd=2.74 $ holds a disabled leg low; static, as wide as the data pull-down, since Y and NB kick the gate at every edge (0.42 um let NG5 fall 0.24 V under VSS at ff_cold)
* stage 6, leg 5: NOR(S5, NOT EN5), sized to 0.36 of leg 1
XMNE5 EB5 EN5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ enable inverter, static
XMPE5 EB5 EN5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ enable inverter, static
XMP65A X5 EB5 VDD VDD sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 nf=4 as=2.349 ad=1.566 ps=17.94 pd=11.96 $ enable, static; series pair 2x
XMP65B NG5 S5 X5 VDD sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 nf=4 as=2.349 ad=1.566 ps=17.94 pd=11.96 $ data, next to the output
XMN65A NG5 S5 VSS VSS sky130_fd_pr__nfet_01v8 w=2.16 l=0.15 nf=1 as=0.626 ad=0.626 ps=4.9 pd=4.9 $ data pull-down
XMN65B NG5 EB5 VSS VSS sky130_fd_pr__nfet_01v8 w=2.16 l=0.15 nf=1 as=0.626 ad=0.626 ps=4.9 pd=4.9 $ holds a disabled leg low; static, as wide as the data pull-down, since Y and NB kick the gate at every edge (0.42 um let NG5 fall 0.24 V under VSS at ff_cold)
* NDAT: ungated copy of the data; the output stage takes its bias timing from PAD and the leg gates, so NDAT only drives its wire
XMND NDAT S5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ NDAT drive
XMPD NDAT S5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ NDAT drive
.ends predriver_n

