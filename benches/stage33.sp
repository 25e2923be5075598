* Pislew output stage alone, 3.3 V mode: codes 0 and 15 behind their pre-drivers, 200 Mb/s into 5 ohm and 10 pF

.param vio={vddio33}
.param ph={vddio33/2}
.param mode_v={vdd}

* VMID as the VDDIO detector presents it: kit divider (about 60 ohm) and 100 pF of kit MIM, split
* between VSS and VDDIO so that VMID follows VDDIO/2 along the ramp
.subckt vmid_network VDDIO VMID
XRT VDDIO VMID VMID sky130_fd_pr__res_high_po_5p73 l=0.8
XRB VMID 0 0 sky130_fd_pr__res_high_po_5p73 l=0.8
XCT VDDIO VMID sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XCB VMID 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
.ends vmid_network

.include $ROOT/benches/stage_body.sp
.end
