* Pislew whole circuit, 1.8 V mode: calibration after reset, then 200 Mb/s into 5 ohm and 10 pF

.param vio={vddio18}
.param vref_v=0.9

.model pislew_ctrl_model d_cosim (simulation="$ROOT/build/logic/pislew_cosim.so" delay=100p)
.include $ROOT/build/stress/top18_save.sp
.include $ROOT/benches/top_body.sp
.end
