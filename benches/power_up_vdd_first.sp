* Pislew power-up, VDD first, then VDDIO into the 3.3 V mode, reset and calibration

.param t_vdd=0 t_vddio=300n t_rst=800n t_end=1300n

.model pislew_ctrl_model d_cosim (simulation="$ROOT/build/logic/pislew_cosim.so" delay=100p)
.include $ROOT/build/stress/power_up_vdd_first_save.sp
.include $ROOT/benches/power_up_body.sp
.end
