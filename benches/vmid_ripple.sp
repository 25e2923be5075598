* VMID ripple and error with the P side toggling at 200 Mb/s, whole circuit, 3.3 V mode

.model pislew_ctrl_model d_cosim (simulation="$ROOT/build/logic/pislew_cosim.so" delay=100p)

* supplies: VDD first, then VDDIO
VVDD vdd 0 PWL(0 0 100n {vdd})
VVDDIO vddio 0 PWL(0 0 100n 0 300n {vddio33})

* bench sources through 200 ohm with 100 ps edges; DATA alternates from 1.5 us, and READY
* rises by 1.72 us at the slow corners, so the measured stretch (from 1.8 us) runs at the
* calibrated codes
VRST resetn_src 0 PWL(0 0 400n 0 400.1n {vdd})
RRST resetn_src resetn 200
* the bus clock starts once both supplies are up, before RESETn is released
VCLK clk_src 0 PULSE(0 {vdd} 350n 100p 100p 4.9n 10n)
RCLK clk_src clk 200
VREFS vref_src 0 0.9
RREF vref_src vref 1k
VDATA data_src 0 PULSE(0 {vdd} 1500n 100p 100p 4.9n 10n)
RDATA data_src data 200

* board load
RPAD pad pad_c 5
CPAD pad_c 0 10p
XLRDY ready 0 0 vdd vdd ready_ld sky130_fd_sc_hd__inv_1

XDUT data resetn clk vref pad ready vdd vddio 0 pislew
.include $ROOT/cells/pislew.sp

.save v(vddio) v(vdd) v(ready) v(resetn) v(pad_c) v(xdut.vmid)
.options klu method=gear xtrtol=7
.tran 1n 2200n

.control
run
meas tran t_ready when v(ready)={vdd/2} rise=1
meas tran vmid_max max v(xdut.vmid) from=1800n to=2200n
meas tran vmid_min min v(xdut.vmid) from=1800n to=2200n
meas tran vmid_avg avg v(xdut.vmid) from=1800n to=2200n
meas tran vio_avg avg v(vddio) from=1800n to=2200n
let ready_us = t_ready*1e6
let vmid_ripple_mv = 1000*(vmid_max - vmid_min)
let vmid_err_mv = 1000*(vmid_avg - vio_avg/2)
let vmid_peak_mv = 1000*(vmid_max - vio_avg/2)
print ready_us vmid_ripple_mv vmid_err_mv vmid_peak_mv
quit
.endc
.end
