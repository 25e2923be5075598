* Pislew whole circuit, 3.3 V mode: calibration after reset, then 200 Mb/s into 5 ohm and 10 pF

.param vio={vddio33}
.param vref_v=0.9

.include $ROOT/benches/top_stimulus.sp
.model pislew_ctrl_model d_cosim (simulation="$ROOT/build/logic/pislew_cosim.so" delay=100p)
.include $ROOT/cells/pislew.sp
.include $ROOT/build/stress/top33_save.sp

* KLU and the analog trtol keep a whole run near a minute; gear, because trapezoidal
* integration at this trtol rings into false stress peaks. The 1 ns step only caps
* the idle stretches, edges are still resolved by the truncation error control
.options klu method=gear xtrtol=7
.tran 1n 1910n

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
.end
