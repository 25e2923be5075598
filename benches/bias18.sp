bias18: VDDIO detector start-up into the 1.8 V mode, VDD first
* VDD ramps in 100 ns; VDDIO ramps 0 -> vddio18 from 0.2 to 1.2 us.
* VMID carries the P side's average current as a kit resistor VDDIO -> VMID (about 0.5 mA);
* MODE33 and BIAS_OK drive kit inverters (the logic's load).
* settle_us: from the end of the VDDIO ramp to the last time that any of these fails:
* MODE33 low (under VDD/2), VMID under 0.2 V, VMID within 2% of its final value or 10 mV,
* whichever is larger.
VDD vdd 0 pwl(0 0 100n {vdd})
VIO vddio 0 pwl(0 0 200n 0 1200n {vddio18})
VSS vss 0 0
XDUT vddio vdd vss vmid mode33 biasok hold low iosw vddio_detector
* HOLD drives a VMID..VDDIO inverter, about the hold-off gates of predriver_p and the stage together
XHP holdb hold vddio vddio sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XHN holdb hold vmid vmid sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XRL vddio vmid vmid sky130_fd_pr__res_high_po_0p35 l=2.5
XL1 mode33 vss vss vdd vdd mode33b sky130_fd_sc_hd__inv_1
XL2 biasok vss vss vdd vdd biasokb sky130_fd_sc_hd__inv_1

* VDDIO first: a second detector sees VDD only from 2.5 us, with the same HOLD load
VDDL vddl 0 pwl(0 0 2.5u 0 2.6u {vdd})
VIOL vddiol 0 pwl(0 0 200n 0 1200n {vddio18})
XLATE vddiol vddl vss vmidl mode33l biasokl holdl lowl ioswl vddio_detector
XHPL holdbl holdl vddiol vddiol sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XHNL holdbl holdl vmidl vmidl sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XL5 mode33l vss vss vddl vddl mode33lb sky130_fd_sc_hd__inv_1
XL6 biasokl vss vss vddl vddl biasoklb sky130_fd_sc_hd__inv_1
.tran 1n 4u
.control
run
meas tran vmid_v find v(vmid) at=3.99u
meas tran mode33_v find v(mode33) at=3.99u
* HOLD and HB: VDD first, then VDDIO first with VDD absent and once it is up
meas tran hold_v find v(hold) at=3.99u
meas tran hb_v find v(xdut.hb) at=3.99u
meas tran hold_absent_v find v(holdl) at=2.4u
meas tran hb_absent_v find v(xlate.hb) at=2.4u
meas tran hold_late_v find v(holdl) at=3.99u
meas tran hb_late_v find v(xlate.hb) at=3.99u
meas tran vmid_late_v find v(vmidl) at=3.99u
let tol = 0.5*(0.02*vmid_v + 0.01 + abs(0.02*vmid_v - 0.01))
let bad = (v(mode33) gt 0.8) + (v(vmid) gt 0.2) + (abs(v(vmid) - vmid_v) gt tol)
let tlast = vecmax(time*(bad gt 0))
let ts = 1e6*(tlast - 1.2e-6)
let settle_us = 0.5*(ts + abs(ts))
meas tran tbok when v(biasok)={vdd/2} rise=last
let bias_ok_us = 1e6*(tbok - 0.2e-6)
let w1 = v(vmid) - 1.9
let w2 = v(vddio) - 1.9 - v(vmid)
let vmid_window_v = vecmax(0.5*(w1 + w2 + abs(w1 - w2)))
print settle_us vmid_v mode33_v bias_ok_us vmid_window_v
quit
.endc
.end
