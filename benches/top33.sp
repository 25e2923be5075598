* Pislew whole circuit, 3.3 V mode: calibration after reset, then 200 Mb/s into 5 ohm and 10 pF

.param vio={vddio33}

.include $ROOT/benches/top_stimulus.sp
.model pislew_ctrl_model d_cosim (simulation="$ROOT/build/logic/pislew_cosim.so" delay=100p)
.include $ROOT/cells/pislew.sp
.include $ROOT/build/stress/top33_save.sp

.tran 20p 2010n

* calibration time and power over the eight whole periods of the alternating stretch
.meas tran t_release WHEN v(resetn)={vdd/2} RISE=1
.meas tran t_ready WHEN v(ready)={vdd/2} RISE=1
.meas tran ready_us PARAM='(t_ready - t_release)*1e6'
.meas tran p_vdd AVG par('-v(vdd)*i(vvdd)') FROM=1925n TO=2005n
.meas tran p_vddio AVG par('-v(vddio)*i(vvddio)') FROM=1925n TO=2005n
.meas tran power_mw PARAM='(p_vdd + p_vddio)*1e3'

.control
set filetype=binary
run
write top.raw
.endc
.end
