* Pislew output stage alone, 1.8 V mode: codes 0 and 15 behind their pre-drivers, 200 Mb/s into 5 ohm and 10 pF

.param vio={vddio18}
.param ph={vddio18}
.param mode_v=0

* VMID as the VDDIO detector presents it in the 1.8 V mode: pulled to VSS, 100 pF of kit MIM
.subckt vmid_network VDDIO VMID
XRB VMID 0 0 sky130_fd_pr__res_high_po_5p73 l=0.8
XCB VMID 0 sky130_fd_pr__cap_mim_m3_1 w=223 l=223
.ends vmid_network

.include $ROOT/benches/stage_body.sp
.end
