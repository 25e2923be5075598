vref_monitor: VREF threshold and static current
* VDD ramps first; VREF rises 0 -> 0.9 V through 1 kohm from 0.2 to 2.2 us, then falls back.
* VREF_OK drives a kit inverter, as the logic's bridge load.
VDD vdd 0 pwl(0 0 100n {vdd})
VREFS refs 0 pwl(0 0 200n 0 2200n 0.9 3000n 0.9 5000n 0)
XRREF refs vref sky130_fd_pr__res_generic_po w=1 l=20.75
XDUT vref ok vdd 0 vref_monitor
XLD ok 0 0 vdd vdd okb sky130_fd_sc_hd__inv_1
.tran 2n 5u
.control
run
meas tran trip_up when v(ok)={vdd/2} rise=1 td=150n
meas tran trip_down when v(ok)={vdd/2} fall=1 td=2.5u
meas tran vref_up find v(vref) at=trip_up
meas tran vref_down find v(vref) at=trip_down
meas tran idd avg i(vdd) from=2.6u to=2.9u
let vref_on_v = vref_up
let vref_off_v = vref_down
let static_ua = -1e6*idd
print vref_on_v vref_off_v static_ua
quit
.endc
.end
