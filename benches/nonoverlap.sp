* nonoverlap bench: dead time on both edges, loaded by its next stages
* Supplies ramp in 1 ns (3.3 V mode). IN from a 0..VDD pulse through 200 ohm, 100 ps
* edges, 200 Mb/s alternating. DP0 drives the level shifter (VMID from a kit poly divider
* with 100 pF MOS decap, charged at start), DN0 drives its replica on VREP from the replica
* rail, as in the top level. Each shifter output drives a pre-driver first stage. Dead time
* at VDD/2 crossings.
* The peak device voltage of the non-overlap comes from pislew.post_block on block.raw.
VDD VDD 0 PWL(0 0 1n {vdd})
VIO VDDIO 0 PWL(0 0 1n {vddio33})
XR1 VDDIO VMID VMID sky130_fd_pr__res_high_po_0p35 l=30
XR2 VMID 0 0 sky130_fd_pr__res_high_po_0p35 l=30
XCD1 0 VMID 0 0 sky130_fd_pr__nfet_01v8 w=200 l=20 nf=4 as=14.5 ad=14.5 ps=201 pd=201
XCD2 0 VMID 0 0 sky130_fd_pr__nfet_01v8 w=200 l=20 nf=4 as=14.5 ad=14.5 ps=201 pd=201
XCD3 0 VMID 0 0 sky130_fd_pr__nfet_01v8 w=200 l=20 nf=4 as=14.5 ad=14.5 ps=201 pd=201
VMODE MODE_SRC 0 PWL(0 0 1n {vdd})
RMODE MODE_SRC MODE33 200
* 3.3 V mode: LOW low, the VDDIO switch held off
XRAIL VREP MODE33 0 VDDIO VMID VDD VDDIO 0 replica_rail
.ic v(vmid)={vddio33/2} v(vrep)={vddio33/2}
VIN INS 0 PULSE(0 {vdd} 3n 100p 100p 4.9n 10n)
RIN INS IN 200
XDUT IN DP0 DN0 VDD 0 nonoverlap
XLS DP0 DP VMID VDDIO VDD 0 level_shifter
XREP DN0 DN 0 VREP VDD 0 level_shifter
XLP1 L1 DP VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XLN1 L1 DP VMID VMID sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XLP2 L2 DN VREP VREP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XLN2 L2 DN 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.options method=gear
.tran 2p 22n
.control
set filetype=binary
run
write block.raw
let half = v(vdd)[length(v(vdd))-1]/2
meas tran tdnf when v(dn0)=$&half td=12n fall=1
meas tran tdpf when v(dp0)=$&half td=12n fall=1
meas tran tdpr when v(dp0)=$&half td=17n rise=1
meas tran tdnr when v(dn0)=$&half td=17n rise=1
let dead_rise_ps = (tdpf - tdnf)*1e12
let dead_fall_ps = (tdnr - tdpr)*1e12
let dead_diff_ps = abs(dead_rise_ps - dead_fall_ps)
print dead_rise_ps dead_fall_ps dead_diff_ps
.endc
.end
