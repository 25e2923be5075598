* Pislew whole-circuit supplies, bench sources, load and run, shared by the whole-circuit decks;
* the deck sets VDDIO (vio), the DATA source VDATA and the run's length

* supplies: VDD first, then VDDIO
VVDD vdd 0 PWL(0 0 100n {vdd})
VVDDIO vddio 0 PWL(0 0 100n 0 300n {vio})

* bench sources through 200 ohm with 100 ps edges
VRST resetn_src 0 PWL(0 0 400n 0 400.1n {vdd})
RRST resetn_src resetn 200
* the bus clock starts once both supplies are up, before RESETn is released
VCLK clk_src 0 PULSE(0 {vdd} 350n 100p 100p 4.9n 10n)
RCLK clk_src clk 200
VREFS vref_src 0 {vref_v}
RREF vref_src vref 1k
RDATA data_src data 200

* board load
RPAD pad pad_c 5
CPAD pad_c 0 10p
* READY goes to a core gate
XLRDY ready 0 0 vdd vdd ready_ld sky130_fd_sc_hd__inv_1

XDUT data resetn clk vref pad ready vdd vddio 0 pislew

* run
.include $ROOT/cells/pislew.sp

* KLU and the analog trtol keep a whole run near a minute; gear, because trapezoidal
* integration at this trtol rings into false stress peaks. The decks' 1 ns step only
* caps the idle stretches, edges are still resolved by the truncation error control
.options klu method=gear xtrtol=7

* calibration time
.meas tran t_release WHEN v(resetn)={vdd/2} RISE=1
.meas tran t_ready WHEN v(ready)={vdd/2} RISE=1
.meas tran ready_us PARAM='(t_ready - t_release)*1e6'

* the post script reads the raw file; quit keeps batch mode from running .tran twice
.control
set filetype=binary
run
write top.raw
quit
.endc
