* predriver_p: six tapered inverters, legs 2-5 gated in the last stage
* Runs between VMID (its ground) and VDDIO. PG1 = DP, PGk = DP OR NOT EPk (NAND of
* the fifth stage and EPk): a disabled leg's gate is held high, its P leg off.
* PDAT = DP, ungated. NMOS in an isolated p-well (bulk VMID), PMOS n-well at VDDIO:
* no terminal pair exceeds VDDIO - VMID.
* HOLD high (VDD absent) forces S1, and so S5, low: PG1..PG5 and PDAT go high and the P legs stay off.
* Stages 1-5 taper by about 2.3x from the last stage's input load (the six-stage chain from
* a minimum first stage); the last stage of each leg scales with that leg's gate load.
* Junction areas: nf=1, as=ad=0.29*w, ps=pd=2*(w+0.29); nf fingers (even) of width wf=w/nf:
* ad=0.29*wf*nf/2, as=0.29*wf*(nf/2+1), pd=2*(wf+0.29)*nf/2, ps=2*(wf+0.29)*(nf/2+1).
.subckt predriver_p DP EP2 EP3 EP4 EP5 HOLD PG1 PG2 PG3 PG4 PG5 PDAT VMID VDDIO
* stage 1: NOR of DP and HOLD
XMN1 S1 DP VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ taper
XMN1H S1 HOLD VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ hold-off pull-down
XMP1H S1H HOLD VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ series pair, 2x the single PMOS
XMP1 S1 DP S1H VDDIO sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ series pair, 2x the single PMOS
* stage 2
XMN2 S2 S1 VMID VMID sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ taper
XMP2 S2 S1 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 nf=1 as=0.522 ad=0.522 ps=4.18 pd=4.18 $ taper
* stage 3
XMN3 S3 S2 VMID VMID sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 nf=1 as=0.551 ad=0.551 ps=4.38 pd=4.38 $ taper
XMP3 S3 S2 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 as=1.218 ad=0.609 ps=9.56 pd=4.78 $ taper
* stage 4
XMN4 S4 S3 VMID VMID sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 nf=2 as=1.276 ad=0.638 ps=9.96 pd=4.98 $ taper
XMP4 S4 S3 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4 as=2.175 ad=1.45 ps=16.74 pd=11.16 $ taper
* stage 5
XMN5 S5 S4 VMID VMID sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 as=2.175 ad=1.45 ps=16.74 pd=11.16 $ taper
XMP5 S5 S4 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 as=4.64 ad=3.48 ps=34.32 pd=25.74 $ taper
* stage 6, leg 1 (base leg, always on): inverter
XMN61 PG1 S5 VMID VMID sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.16 pd=6.58 $ base leg gate and its coupling pair (~0.3 pF): 150-200 ps edges
XMP61 PG1 S5 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 $ as the NMOS
* stage 6, leg 2: NAND(S5, EP2), sized to 0.045 of leg 1
XMN62A PG2 S5 X2 VMID sky130_fd_pr__nfet_01v8 w=1.08 l=0.15 nf=1 as=0.313 ad=0.313 ps=2.74 pd=2.74 $ series pair, 2x
XMN62B X2 EP2 VMID VMID sky130_fd_pr__nfet_01v8 w=1.08 l=0.15 nf=1 as=0.313 ad=0.313 ps=2.74 pd=2.74 $ enable, static
XMP62A PG2 S5 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 nf=1 as=0.418 ad=0.418 ps=3.46 pd=3.46 $ data pull-up
XMP62B PG2 EP2 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=1.44 l=0.15 nf=1 as=0.418 ad=0.418 ps=3.46 pd=3.46 $ holds a disabled leg high; static, as wide as the data pull-up, since X and PB kick the gate at every edge
* stage 6, leg 3: NAND(S5, EP3), sized to 0.09 of leg 1
XMN63A PG3 S5 X3 VMID sky130_fd_pr__nfet_01v8 w=2.16 l=0.15 nf=1 as=0.626 ad=0.626 ps=4.9 pd=4.9 $ series pair, 2x
XMN63B X3 EP3 VMID VMID sky130_fd_pr__nfet_01v8 w=2.16 l=0.15 nf=1 as=0.626 ad=0.626 ps=4.9 pd=4.9 $ enable, static
XMP63A PG3 S5 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2.88 l=0.15 nf=1 as=0.835 ad=0.835 ps=6.34 pd=6.34 $ data pull-up
XMP63B PG3 EP3 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2.88 l=0.15 nf=1 as=0.835 ad=0.835 ps=6.34 pd=6.34 $ holds a disabled leg high; static, as wide as the data pull-up, since X and PB kick the gate at every edge
* stage 6, leg 4: NAND(S5, EP4), sized to 0.18 of leg 1
XMN64A PG4 S5 X4 VMID sky130_fd_pr__nfet_01v8 w=4.32 l=0.15 nf=2 as=1.253 ad=0.626 ps=9.8 pd=4.9 $ series pair, 2x
XMN64B X4 EP4 VMID VMID sky130_fd_pr__nfet_01v8 w=4.32 l=0.15 nf=2 as=1.253 ad=0.626 ps=9.8 pd=4.9 $ enable, static
XMP64A PG4 S5 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=5.76 l=0.15 nf=2 as=1.67 ad=0.835 ps=12.68 pd=6.34 $ data pull-up
XMP64B PG4 EP4 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=5.76 l=0.15 nf=2 as=1.67 ad=0.835 ps=12.68 pd=6.34 $ holds a disabled leg high; static, as wide as the data pull-up, since X and PB kick the gate at every edge
* stage 6, leg 5: NAND(S5, EP5), sized to 0.36 of leg 1
XMN65A PG5 S5 X5 VMID sky130_fd_pr__nfet_01v8 w=8.64 l=0.15 nf=4 as=1.879 ad=1.253 ps=14.7 pd=9.8 $ series pair, 2x
XMN65B X5 EP5 VMID VMID sky130_fd_pr__nfet_01v8 w=8.64 l=0.15 nf=4 as=1.879 ad=1.253 ps=14.7 pd=9.8 $ enable, static
XMP65A PG5 S5 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=11.52 l=0.15 nf=4 as=2.506 ad=1.67 ps=19.02 pd=12.68 $ data pull-up
XMP65B PG5 EP5 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=11.52 l=0.15 nf=4 as=2.506 ad=1.67 ps=19.02 pd=12.68 $ holds a disabled leg high; static, as wide as the data pull-up, since X and PB kick the gate at every edge
* PDAT: ungated copy of the data; the output stage now takes its bias timing from PAD and PG1, so PDAT only drives its wire
XMND PDAT S5 VMID VMID sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ PDAT drive
XMPD PDAT S5 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ PDAT drive
.ends predriver_p
