comparator: trip point and clock-to-output delay
* VDD ramps up first; CLK 100 MHz through 200 ohm with 100 ps edges;
* INN is VREF, 0.90 V through 1 kohm, with the 2 pF filter that the detectors put on it; INP ramps 0.88 -> 0.92 V in 1.6 us (0.25 mV a clock) through 1 kohm
* with 2 pF on the node, as the detector's ramp capacitor would hold it.
* OUT is loaded by a kit inverter, the next stage in the detectors. The peak device
* voltage of the comparator comes from pislew.post_block on block.raw.
VDD vdd 0 pwl(0 0 100n {vdd})
VSS vss 0 0
VCK cks 0 pulse(0 {vdd} 205n 100p 100p 4.9n 10n)
XRCK cks ck sky130_fd_pr__res_generic_po w=1 l=4.15
VREF refs 0 pwl(0 0 100n 0.9)
XRREF refs inn sky130_fd_pr__res_generic_po w=1 l=20.75
XCINN inn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=33
VINP inps 0 pwl(0 0 100n 0.88 300n 0.88 1900n 0.92)
XRINP inps inp sky130_fd_pr__res_generic_po w=1 l=20.75
XCINP inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=33
XDUT inp inn ck vss out vdd vss comparator
XLD out vss vss vdd vdd outb sky130_fd_sc_hd__inv_1
.options method=gear
.tran 20p 2000n
.control
set filetype=binary
run
write block.raw
meas tran tout when v(out)={vdd/2} rise=1 from=300n
let tck = 205e-9 + 1e-8*floor((tout - 205.05e-9)/1e-8)
meas tran vin find v(inp) at=tck
meas tran vref find v(inn) at=tck
meas tran tck50 when v(ck)={vdd/2} rise=1 from=tck-1e-9
let trip_mv = 1000*(vin - vref)
let delay_ps = 1e12*(tout - tck50)
print trip_mv
print delay_ps
.endc
.end
