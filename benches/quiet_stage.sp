* Pislew output stage, 3.3 V mode: every leg held off while PDAT and NDAT toggle at 200 Mb/s; PAD must stay put

.param vio={vddio33}
.param ph={vddio33/2}

* supplies, VMID as in stage33 with an ammeter into the stage's VMID pin
VVDD vdd 0 PWL(0 0 10n {vdd})
VVDDIO vddio 0 PWL(0 0 10n 0 40n {vio})
VMODE mode_src 0 PWL(0 0 30n 0 30.1n {vdd})
RMODE mode_src mode33 200
XRT vddio vmid vmid sky130_fd_pr__res_high_po_5p73 l=0.8
XRB vmid 0 0 sky130_fd_pr__res_high_po_5p73 l=0.8
XCT vddio vmid sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XCB vmid 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
VIMID vmid vmid_stage 0

* leg gates: PAD driven high, every leg off from 75 ns; driven low, every leg off from 140 ns
VDP dp_src vmid_stage PWL(0 0 10n 0 40n {ph} 60.2n {ph} 60.3n 0 75n 0 75.1n {ph})
VDN dn_src 0 PWL(0 0 10n {vdd} 60n {vdd} 60.1n 0 125n 0 125.1n {vdd} 140n {vdd} 140.1n 0)
RDP dp_src dp 200
RDN dn_src dn 200
XPDP dp vddio vddio vddio vddio vmid_stage pg1 pg2 pg3 pg4 pg5 pdat_unused vmid_stage vddio predriver_p
XPDN dn vdd vdd vdd vdd ng1 ng2 ng3 ng4 ng5 ndat_unused vdd vdd 0 predriver_n

* PDAT and NDAT toggle from their own pre-drivers: 80-120 ns with PAD high, 145-185 ns with PAD low
VDT dt_src vmid_stage PWL(0 0 10n 0 40n {ph} 80n {ph} 80.1n 0 85n 0 85.1n {ph} 90n {ph} 90.1n 0 95n 0 95.1n {ph}
+ 100n {ph} 100.1n 0 105n 0 105.1n {ph} 110n {ph} 110.1n 0 115n 0 115.1n {ph}
+ 145n {ph} 145.1n 0 150n 0 150.1n {ph} 155n {ph} 155.1n 0 160n 0 160.1n {ph}
+ 165n {ph} 165.1n 0 170n 0 170.1n {ph} 175n {ph} 175.1n 0 180n 0 180.1n {ph})
VNT nt_src 0 PWL(0 0 10n {vdd} 80n {vdd} 80.1n 0 85n 0 85.1n {vdd} 90n {vdd} 90.1n 0 95n 0 95.1n {vdd}
+ 100n {vdd} 100.1n 0 105n 0 105.1n {vdd} 110n {vdd} 110.1n 0 115n 0 115.1n {vdd}
+ 145n {vdd} 145.1n 0 150n 0 150.1n {vdd} 155n {vdd} 155.1n 0 160n 0 160.1n {vdd}
+ 165n {vdd} 165.1n 0 170n 0 170.1n {vdd} 175n {vdd} 175.1n 0 180n 0 180.1n {vdd})
RDT dt_src dt 200
RNT nt_src nt 200
XPDT dt vmid_stage vmid_stage vmid_stage vmid_stage vmid_stage tp1 tp2 tp3 tp4 tp5 pdat vmid_stage vddio predriver_p
XPNT nt 0 0 0 0 tn1 tn2 tn3 tn4 tn5 ndat vdd vdd 0 predriver_n

XOUT pad pg1 pg2 pg3 pg4 pg5 ng1 ng2 ng3 ng4 ng5 pdat ndat mode33 vmid_stage vmid_stage vddio vdd 0 output_stage
Cwpg1 pg1 0 60f
Cwng1 ng1 0 60f
Cwpad pad 0 100f
RPAD pad cap 5
CPAD cap 0 10p

.include $ROOT/cells/output_stage.sp
.include $ROOT/cells/predriver_p.sp
.include $ROOT/cells/predriver_n.sp

.options klu method=gear
.tran 20p 190n

.control
run
meas tran pad_hi_max max v(cap) from=80n to=120n
meas tran pad_hi_min min v(cap) from=80n to=120n
meas tran pad_lo_max max v(cap) from=145n to=185n
meas tran pad_lo_min min v(cap) from=145n to=185n
meas tran imid_hi avg i(vimid) from=80n to=120n
meas tran imid_lo avg i(vimid) from=145n to=185n
let move_hi = (pad_hi_max - pad_hi_min)*1e3
let move_lo = (pad_lo_max - pad_lo_min)*1e3
* charge that the stage pushes into VMID per 10 ns cycle (negative: drawn from it)
let charge_hi = -imid_hi*10e-9*1e12
let charge_lo = -imid_lo*10e-9*1e12
echo "pad_move_mv = $&move_hi"
echo "pad_move_mv = $&move_lo"
echo "pad_high_v = $&pad_hi_min"
echo "pad_low_v = $&pad_lo_max"
echo "vmid_charge_pc = $&charge_hi"
echo "vmid_charge_pc = $&charge_lo"
quit
.endc
.end
