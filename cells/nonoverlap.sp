* nonoverlap: break-before-make split of the data into the P and N gate paths
* IN high = PAD high. DP0 low = pull up (PG polarity), DN0 high = pull down (NG polarity).
* P_ON = NOR(INB, ND), N_ON = NOR(IN, PD); each side waits for the other side's
* delayed off-state. The delay chains start at the buffered outputs, so the dead
* time is measured where the next stage sees it: N chain 4 stages after DN0,
* P chain 3 stages after DP0, which balances DP0's one-inverter buffer against
* DN0's two-inverter buffer (dead_rise = dead_fall by construction).
* Junction areas: nf=1, as=ad=0.29*w, ps=pd=2*(w+0.29).
.subckt nonoverlap IN DP0 DN0 VDD VSS
* input inverter for the P side NOR
XMN0 INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88 $ small: loads IN lightly
XMP0 INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ 2x N for equal edges
* NOR P: P_ON = NOR(INB, ND); ND device next to the output (late input on P_ON rise)
XMP1A PX1 INB VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ series pair 2x inverter width
XMP1B PON ND PX1 VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ late input near output
XMN1A PON INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88 $ parallel pull-down, unit
XMN1B PON ND VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88 $ parallel pull-down, unit
* NOR N: N_ON = NOR(IN, PD); same sizes as NOR P
XMP2A NX1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ series pair 2x inverter width
XMP2B NON PD NX1 VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ late input near output
XMN2A NON IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88 $ parallel pull-down, unit
XMN2B NON PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88 $ parallel pull-down, unit
* output buffers: DP0 = NOT P_ON (one stage), DN0 = N_ON (two stages)
XMN3 DP0 PON VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ drives shifter input and chain
XMP3 DP0 PON VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ 2x N
XMN4 NONB NON VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.189 ad=0.189 ps=1.88 pd=1.88 $ first of two, unit
XMP4 NONB NON VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ 2x N
XMN5 DN0 NONB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ same as DP0 driver
XMP5 DN0 NONB VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ same as DP0 driver
* P delay chain: DP0 -> 3 inverters -> PD (= P_ON delayed); long channels set the delay
XMN6 P1 DP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ delay stage
XMP6 P1 DP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ delay stage
XMN7 P2 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.2 as=0.189 ad=0.189 ps=1.88 pd=1.88 $ delay stage, tapers into the last
XMP7 P2 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.2 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ delay stage, tapers into the last
XMN8 PD P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.2 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ holds PD against the NOR's Miller kick
XMP8 PD P2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.2 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ 2x N
* N delay chain: DN0 -> 4 inverters -> ND (= N_ON delayed)
XMN9 N1 DN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ delay stage
XMP9 N1 DN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ delay stage
XMN10 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ delay stage
XMP10 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ delay stage
XMN11 N3 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.2 as=0.189 ad=0.189 ps=1.88 pd=1.88 $ delay stage, tapers into the last
XMP11 N3 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.2 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ delay stage, tapers into the last
XMN12 ND N3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.2 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ holds ND against the NOR's Miller kick
XMP12 ND N3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.2 as=0.754 ad=0.754 ps=5.78 pd=5.78 $ 2x N
.ends nonoverlap
