pvt_detector18: N and P ramp times in the 1.8 V mode
* VDD ramps in 100 ns, VDDIO 0 -> vddio18 from 0.2 to 1.2 us; VMID comes from a vddio_detector
* instance (with its decap) that also carries 0.5 mA of P side current (kit resistor VDDIO -> VMID).
* GO: a kit inverter fed through 200 ohm with a 100 ps edge, rises at 2.5 us, after BIAS_OK.
* CLK 100 MHz through 200 ohm, 100 ps edges; VREF 0.90 V through 1 kohm, shared by both detectors.
* NTRIP and PTRIP drive kit inverters, as the logic's bridge loads.
VDD vdd 0 pwl(0 0 100n {vdd})
VIO vddio 0 pwl(0 0 200n 0 1200n {vddio18})
VSS vss 0 0
XBIAS vddio vdd vss vmid mode33 biasok hold low iosw vddio_detector
XRL vddio vmid vmid sky130_fd_pr__res_high_po_0p35 l=2.5
XLB1 mode33 vss vss vdd vdd mode33b sky130_fd_sc_hd__inv_1
XLB2 biasok vss vss vdd vdd biasokb sky130_fd_sc_hd__inv_1
VCK cks 0 pulse(0 {vdd} 205n 100p 100p 4.9n 10n)
XRCK cks ck sky130_fd_pr__res_generic_po w=1 l=4.15
VREF refs 0 pwl(0 0 100n 0.9)
XRREF refs vref sky130_fd_pr__res_generic_po w=1 l=20.75
VGOS gos 0 pwl(0 0 100n {vdd} 2500n {vdd} 2500.1n 0)
XRGO gos goi sky130_fd_pr__res_generic_po w=1 l=4.15
XGO goi vss vss vdd vdd go sky130_fd_sc_hd__inv_1
XN go ck vref ntrip vdd vss pvt_detector_n
XP go ck vref ptrip vddio vmid vdd vss pvt_detector_p
XLN ntrip vss vss vdd vdd ntripb sky130_fd_sc_hd__inv_1
XLP ptrip vss vss vdd vdd ptripb sky130_fd_sc_hd__inv_1
.options method=gear
.tran 50p 4u
.control
set filetype=binary
run
write block.raw
meas tran tgo when v(go)={vdd/2} rise=1 from=2400n
meas tran tn when v(ntrip)={vdd/2} rise=1 from=2501n
meas tran tp when v(ptrip)={vdd/2} rise=1 from=2501n
let tn_us = 1e6*(tn - tgo)
let tp_us = 1e6*(tp - tgo)
print tn_us tp_us
.endc
.end
