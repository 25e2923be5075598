* Pislew whole circuit, 3.3 V mode, legs held at the typical codes whatever the calibration finds

.param vio={vddio33}
.param vref_v=0.9

.model pislew_ctrl_model d_cosim (simulation="$ROOT/build/logic_hold/pislew_cosim_hold.so" delay=100p)
.include $ROOT/build/stress/top33_save.sp
.include $ROOT/benches/top_body.sp
.end
