* predriver bench: pre-driver delays, the P and N paths from one source, gate edges at the stage, P-side peak voltage
* Supplies ramp in 1 ns (3.3 V mode). VMID comes from a stiff kit divider (about 15 ohm) and
* 100 pF of kit MIM split between VSS and VDDIO, charged at start with VREP. The stage and the
* P side push about 1 mA into VMID, and a weaker divider let VMID rise by 50-60 mV, which the
* replica rail passes to VREP and which then reads as a P-to-N mismatch. DP and DN come from their real
* sources, the level shifter (VMID..VDDIO) and its replica on VREP from the replica rail, both
* fed from one 0..VDD source through 200 ohm, 100 ps edges, 200 Mb/s. Enables static: legs 2,
* 4, 5 on, leg 3 off, on both sides. HOLD is low (VMID). Load: the output stage itself with the
* wire estimates of the top level, into 5 ohm and 10 pF.
VDD VDD 0 PWL(0 0 1n {vdd})
VIO VDDIO 0 PWL(0 0 1n {vddio33})
VMODE MODE_SRC 0 PWL(0 0 1n {vdd})
RMODE MODE_SRC MODE33 200
XR1a VDDIO VMID VMID sky130_fd_pr__res_high_po_5p73 l=0.8
XR2a VMID 0 0 sky130_fd_pr__res_high_po_5p73 l=0.8
XR1b VDDIO VMID VMID sky130_fd_pr__res_high_po_5p73 l=0.8
XR2b VMID 0 0 sky130_fd_pr__res_high_po_5p73 l=0.8
XR1c VDDIO VMID VMID sky130_fd_pr__res_high_po_5p73 l=0.8
XR2c VMID 0 0 sky130_fd_pr__res_high_po_5p73 l=0.8
XR1d VDDIO VMID VMID sky130_fd_pr__res_high_po_5p73 l=0.8
XR2d VMID 0 0 sky130_fd_pr__res_high_po_5p73 l=0.8
XCT VDDIO VMID sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XCB VMID 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
.ic v(vmid)={vddio33/2} v(vrep)={vddio33/2}
VIN INS 0 PULSE(0 {vdd} 4n 100p 100p 4.9n 10n)
RIN1 INS IN1 200
RIN2 INS IN2 200
XLS IN1 DP VMID VDDIO VDD 0 level_shifter
* 3.3 V mode: LOW low, the VDDIO switch held off
XRAIL VREP MODE33 0 VDDIO VMID VDD VDDIO 0 replica_rail
XREP IN2 DN 0 VREP VDD 0 level_shifter
XPP DP VDDIO VMID VDDIO VDDIO VMID PG1 PG2 PG3 PG4 PG5 PDAT VMID VDDIO predriver_p
XPN DN VDD 0 VDD VDD NG1 NG2 NG3 NG4 NG5 NDAT VREP VDD 0 predriver_n
XOUT PAD PG1 PG2 PG3 PG4 PG5 NG1 NG2 NG3 NG4 NG5 PDAT NDAT MODE33 VMID VMID VDDIO VDD 0 output_stage
Cwpg1 PG1 0 60f
Cwng1 NG1 0 60f
Cwpad PAD 0 100f
Cwdp DP 0 20f
Cwdn DN 0 20f
Cwvrep VREP 0 40f
RPAD PAD CAP 5
CPAD CAP 0 10p
.include $ROOT/cells/output_stage.sp
.include $ROOT/cells/level_shifter.sp
.include $ROOT/cells/predriver_p.sp
.include $ROOT/cells/predriver_n.sp
.include $ROOT/cells/replica_rail.sp
.tran 2p 22n
.control
run
let nend = length(v(vdd))-1
let vio = v(vddio)[nend]
let vm = v(vmid)[nend]
let hp = (vio+vm)/2
let p20 = vm+0.2*(vio-vm)
let p80 = vm+0.8*(vio-vm)
let hn = v(vdd)[nend]/2
let n20 = 0.2*v(vdd)[nend]
let n80 = 0.8*v(vdd)[nend]
let hr = v(vrep)[nend]/2
meas tran tir when v(ins)=$&hn td=12n rise=1
meas tran tif when v(ins)=$&hn td=17n fall=1
meas tran tdpr when v(dp)=$&hp td=12n rise=1
meas tran tdpf when v(dp)=$&hp td=17n fall=1
meas tran tpr when v(pg1)=$&hp td=12n rise=1
meas tran tpf when v(pg1)=$&hp td=17n fall=1
meas tran tdnr when v(dn)=$&hr td=12n rise=1
meas tran tdnf when v(dn)=$&hr td=17n fall=1
meas tran tnr when v(ng1)=$&hn td=12n rise=1
meas tran tnf when v(ng1)=$&hn td=17n fall=1
meas tran tp5r when v(pg5)=$&hp td=12n rise=1
meas tran tp5f when v(pg5)=$&hp td=17n fall=1
meas tran tn5r when v(ng5)=$&hn td=12n rise=1
meas tran tn5f when v(ng5)=$&hn td=17n fall=1
meas tran pr1 trig v(pg1) val=$&p20 td=12n rise=1 targ v(pg1) val=$&p80 td=12n rise=1
meas tran pf1 trig v(pg1) val=$&p80 td=17n fall=1 targ v(pg1) val=$&p20 td=17n fall=1
meas tran nr1 trig v(ng1) val=$&n20 td=12n rise=1 targ v(ng1) val=$&n80 td=12n rise=1
meas tran nf1 trig v(ng1) val=$&n80 td=17n fall=1 targ v(ng1) val=$&n20 td=17n fall=1
meas tran pr5 trig v(pg5) val=$&p20 td=12n rise=1 targ v(pg5) val=$&p80 td=12n rise=1
meas tran pf5 trig v(pg5) val=$&p80 td=17n fall=1 targ v(pg5) val=$&p20 td=17n fall=1
meas tran nr5 trig v(ng5) val=$&n20 td=12n rise=1 targ v(ng5) val=$&n80 td=12n rise=1
meas tran nf5 trig v(ng5) val=$&n80 td=17n fall=1 targ v(ng5) val=$&n20 td=17n fall=1
meas tran pg3_min_v min v(pg3) from=5n
meas tran ng3_max_v max v(ng3) from=5n
let delay_p_rise_ps = (tpr-tdpr)*1e12
let delay_p_fall_ps = (tpf-tdpf)*1e12
let delay_n_rise_ps = (tnr-tdnr)*1e12
let delay_n_fall_ps = (tnf-tdnf)*1e12
let delay_p_ps = (delay_p_rise_ps+delay_p_fall_ps)/2
let delay_n_ps = (delay_n_rise_ps+delay_n_fall_ps)/2
let dr = abs(delay_p_rise_ps-delay_n_rise_ps)
let df = abs(delay_p_fall_ps-delay_n_fall_ps)
let pn_mismatch_ps = (dr+df+abs(dr-df))/2
* whole path from the shared source: PG1 falling starts PAD's rise, NG1 rising its fall
let path_p_ps = (tpf-tif)*1e12
let path_n_ps = (tnr-tir)*1e12
let path_match_ps = path_p_ps-path_n_ps
let delay_p5_ps = ((tp5r-tdpr)+(tp5f-tdpf))/2*1e12
let delay_n5_ps = ((tn5r-tdnr)+(tn5f-tdnf))/2*1e12
let pg_edge_ps = (pr1+pf1+abs(pr1-pf1))/2*1e12
let pg_edge_min_ps = (pr1+pf1-abs(pr1-pf1))/2*1e12
let ng_edge_ps = (nr1+nf1+abs(nr1-nf1))/2*1e12
let ng_edge_min_ps = (nr1+nf1-abs(nr1-nf1))/2*1e12
let pg5_edge_ps = (pr5+pf5+abs(pr5-pf5))/2*1e12
let ng5_edge_ps = (nr5+nf5+abs(nr5-nf5))/2*1e12
let pg3_off_v = vio-pg3_min_v
let vp = abs(v(dp)-v(vddio))
let dd = abs(v(dp)-v(vmid))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(dp)-v(xpp.s1))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pdat)-v(vddio))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pdat)-v(vmid))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pdat)-v(xpp.s5))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pg1)-v(vddio))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pg1)-v(vmid))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pg1)-v(xpp.s5))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pg2)-v(vddio))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pg2)-v(vmid))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pg2)-v(xpp.s5))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pg2)-v(xpp.x2))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pg3)-v(vddio))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pg3)-v(vmid))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pg3)-v(xpp.s5))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pg3)-v(xpp.x3))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pg4)-v(vddio))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pg4)-v(vmid))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pg4)-v(xpp.s5))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pg4)-v(xpp.x4))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pg5)-v(vddio))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pg5)-v(vmid))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pg5)-v(xpp.s5))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(pg5)-v(xpp.x5))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(vmid))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xpp.s1))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xpp.s2))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xpp.s3))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xpp.s4))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xpp.s5))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xpp.x2))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xpp.x4))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vddio)-v(xpp.x5))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xpp.s1))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xpp.s2))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xpp.s3))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xpp.s4))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xpp.s5))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xpp.x2))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xpp.x3))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xpp.x4))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(vmid)-v(xpp.x5))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xpp.s1)-v(xpp.s2))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xpp.s2)-v(xpp.s3))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xpp.s3)-v(xpp.s4))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xpp.s4)-v(xpp.s5))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xpp.s5)-v(xpp.x2))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xpp.s5)-v(xpp.x3))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xpp.s5)-v(xpp.x4))
let vp = (vp+dd+abs(vp-dd))/2
let dd = abs(v(xpp.s5)-v(xpp.x5))
let vp = (vp+dd+abs(vp-dd))/2
meas tran vpeak_v max vp from=2n
let vrep_v = v(vrep)[nend]
print path_p_ps path_n_ps path_match_ps delay_p_ps delay_n_ps delay_p_rise_ps delay_p_fall_ps delay_n_rise_ps delay_n_fall_ps pn_mismatch_ps delay_p5_ps delay_n5_ps pg_edge_ps pg_edge_min_ps ng_edge_ps ng_edge_min_ps pg5_edge_ps ng5_edge_ps pg3_off_v ng3_max_v vpeak_v vrep_v
.endc
.end
