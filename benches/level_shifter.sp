* level_shifter bench: delay, skew, replica match, 1.8 V mode and peak device voltage
* Supplies ramp in 1 ns. VMID from a kit poly divider on VDDIO with 100 pF of MOS
* decap (charged at start: .ic). Three instances share one 0..VDD source, each through
* 200 ohm, 100 ps edges, 200 Mb/s: 3.3 V mode, the N path replica (VMID=VSS,
* VDDIO=VDD) and 1.8 V mode (VMID tied to VSS). Each output drives its next stage,
* the first inverter of a pre-driver (n 1 um, p 2 um), which drives 10 fF of gate.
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
.tran 2p 22n
.control
run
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
let vp = abs(0-v(in1))
let dd = abs(0-v(xls.inb))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(0-v(xls.ind))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(0-v(xls.ya))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(0-v(xls.yb))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(in1)-v(vdd))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(in1)-v(xls.inb))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(out)-v(vddio))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(out)-v(vmid))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(out)-v(xls.ha))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(out)-v(xls.had1))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vdd)-v(vmid))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vdd)-v(xls.gm))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vdd)-v(xls.inb))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vdd)-v(xls.ind))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vdd)-v(xls.ya))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vdd)-v(xls.yb))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vdd)-v(xls.za))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vdd)-v(xls.zb))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xls.ha))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xls.had1))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xls.had2))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xls.had3))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xls.hand))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xls.haw))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xls.hb))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xls.hbd1))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xls.hbd2))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xls.hbd3))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xls.hbn))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xls.hbnd))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xls.hbw))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xls.gm))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xls.ha))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xls.had1))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xls.had2))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xls.had3))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xls.hand))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xls.hb))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xls.hbd1))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xls.hbd2))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xls.hbd3))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xls.hbn))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xls.hbnd))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xls.ma))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xls.mb))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.gm)-v(xls.ma))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.gm)-v(xls.mb))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.gm)-v(xls.za))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.gm)-v(xls.zb))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.ha)-v(xls.haw))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.ha)-v(xls.hb))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.ha)-v(xls.hbw))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.ha)-v(xls.ma))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.ha)-v(xls.za))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.had1)-v(xls.had2))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.had2)-v(xls.had3))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.had3)-v(xls.hand))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.hand)-v(xls.hbw))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.haw)-v(xls.hb))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.haw)-v(xls.hbnd))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.hb)-v(xls.hbn))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.hb)-v(xls.hbw))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.hb)-v(xls.mb))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.hb)-v(xls.zb))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.hbd1)-v(xls.hbd2))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.hbd1)-v(xls.hbn))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.hbd2)-v(xls.hbd3))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.hbd3)-v(xls.hbnd))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.inb)-v(xls.ind))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.inb)-v(xls.yb))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.ind)-v(xls.ya))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.ma)-v(xls.za))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.mb)-v(xls.zb))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.ya)-v(xls.za))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xls.yb)-v(xls.zb))
let vp = (vp+dd+abs(vp-dd))/2
meas tran vpeak_v max vp from=2n
print delay_rise_ps delay_fall_ps skew_ps rep_rise_ps rep_fall_ps rep_delay_ps delay18_rise_ps delay18_fall_ps vmid_v vpeak_v
.endc
.end
