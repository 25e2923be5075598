* level_shifter bench: delay, skew, replica match and 1.8 V mode
* Supplies ramp in 1 ns. VMID from a kit poly divider on VDDIO with 100 pF of MOS
* decap (charged at start: .ic). Three instances share one 0..VDD source, each through
* 200 ohm, 100 ps edges, 200 Mb/s: 3.3 V mode, the N path replica (VMID=VSS,
* VDDIO=VDD) and 1.8 V mode (VMID tied to VSS). Each output drives its next stage,
* the first inverter of a pre-driver (n 1 um, p 2 um), which drives 10 fF of gate.
* Two more 3.3 V instances (XABA, XABB) sit on their own core rail VDDA, absent while
* VDDIO is up and then ramped in 50 ns, with the latch started in each state; they show
* the stress with VDD absent and through its ramp.
* The peak device voltage of the instances comes from pislew.post_block on block.raw.
VDD VDD 0 PWL(0 0 1n {vdd})
VIO VDDIO 0 PWL(0 0 1n {vddio33})
VIO18 VDDIO18 0 PWL(0 0 1n {vddio18})
* VMID: two equal high-po resistors (bodies on their lower ends) and decap
XR1 VDDIO VMID VMID sky130_fd_pr__res_high_po_0p35 l=30
XR2 VMID 0 0 sky130_fd_pr__res_high_po_0p35 l=30
XCD1 0 VMID 0 0 sky130_fd_pr__nfet_01v8 w=200 l=20 nf=4 as=14.5 ad=14.5 ps=201 pd=201
XCD2 0 VMID 0 0 sky130_fd_pr__nfet_01v8 w=200 l=20 nf=4 as=14.5 ad=14.5 ps=201 pd=201
XCD3 0 VMID 0 0 sky130_fd_pr__nfet_01v8 w=200 l=20 nf=4 as=14.5 ad=14.5 ps=201 pd=201
.ic v(vmid)={vddio33/2}
* data
VIN INS 0 PULSE(0 {vdd} 4n 100p 100p 4.9n 10n)
RIN1 INS IN1 200
RIN2 INS IN2 200
RIN3 INS IN3 200
XLS IN1 OUT VMID VDDIO VDD 0 level_shifter
XREP IN2 OUTR 0 VDD VDD 0 level_shifter
XL18 IN3 OUT18 0 VDDIO18 VDD 0 level_shifter
* VDD absent: VDDIO is at its value from the start, VDDA ramps from 30 to 80 ns
VIOA VDDIOA 0 {vddio33}
VDDA VDDA 0 PWL(0 0 30n 0 80n {vdd})
VINA INAS 0 PULSE(0 {vdd} 85n 100p 100p 4.9n 10n)
RINA INAS IN4 200
RINB INAS IN5 200
XABA IN4 OUTA VMID VDDIOA VDDA 0 level_shifter
XABB IN5 OUTB VMID VDDIOA VDDA 0 level_shifter
.ic v(xaba.ha)={vddio33} v(xaba.hb)={vddio33/2} v(xabb.ha)={vddio33/2} v(xabb.hb)={vddio33}
* next stage: pre-driver input inverter in each domain, loaded by 10 fF of gate
XLP1 L1 OUT VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLN1 L1 OUT VMID VMID sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLC1 VMID L1 VMID VMID sky130_fd_pr__nfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
XLP2 L2 OUTR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLN2 L2 OUTR 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLC2 0 L2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
XLP3 L3 OUT18 VDDIO18 VDDIO18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLN3 L3 OUT18 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLC3 0 L3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
XLP4 L4 OUTA VDDIOA VDDIOA sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLN4 L4 OUTA VMID VMID sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLC4 VMID L4 VMID VMID sky130_fd_pr__nfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
XLP5 L5 OUTB VDDIOA VDDIOA sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XLN5 L5 OUTB VMID VMID sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLC5 VMID L5 VMID VMID sky130_fd_pr__nfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
.options method=gear
.tran 2p 100n
.control
set filetype=binary
run
write block.raw
let nend = length(v(vdd))-1
let hin = v(vdd)[nend]/2
let h33 = (v(vmid)[nend]+v(vddio)[nend])/2
let h18 = v(vddio18)[nend]/2
let hrep = v(vdd)[nend]/2
meas tran tir when v(in1)=$&hin td=12n rise=1
meas tran tif when v(in1)=$&hin td=17n fall=1
meas tran tor when v(out)=$&h33 td=12n rise=1
meas tran tof when v(out)=$&h33 td=17n fall=1
meas tran trr when v(outr)=$&hrep td=12n rise=1
meas tran trf when v(outr)=$&hrep td=17n fall=1
meas tran t8r when v(out18)=$&h18 td=12n rise=1
meas tran t8f when v(out18)=$&h18 td=17n fall=1
let delay_rise_ps = (tor-tir)*1e12
let delay_fall_ps = (tof-tif)*1e12
let skew_ps = abs(delay_rise_ps-delay_fall_ps)
let rep_rise_ps = (trr-tir)*1e12
let rep_fall_ps = (trf-tif)*1e12
let drr = abs(rep_rise_ps-delay_rise_ps)
let drf = abs(rep_fall_ps-delay_fall_ps)
let rep_delay_ps = (drr+drf+abs(drr-drf))/2
let delay18_rise_ps = (t8r-tir)*1e12
let delay18_fall_ps = (t8f-tif)*1e12
let vmid_v = v(vmid)[nend]
meas tran into_vdda avg i(vdda) from=20n to=30n
meas tran from_vddioa avg i(vioa) from=20n to=30n
let absent_vdd_ua = into_vdda*1e6
let absent_vddio_ua = -from_vddioa*1e6
meas tran tar when v(in4)=$&hin td=90n rise=1
meas tran tao when v(outa)=$&h33 td=90n rise=1
let absent_rise_ps = (tao-tar)*1e12
print absent_vdd_ua absent_vddio_ua absent_rise_ps
print delay_rise_ps delay_fall_ps skew_ps rep_rise_ps rep_fall_ps rep_delay_ps delay18_rise_ps delay18_fall_ps vmid_v
.endc
.end
