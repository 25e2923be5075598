* Pislew power-up, VDDIO first into the 3.3 V mode, then VDD, reset and calibration

.param t_vdd=700n t_vddio=0 t_rst=1100n t_end=1600n

.model pislew_ctrl_model d_cosim (simulation="$ROOT/build/logic/pislew_cosim.so" delay=100p)
.include $ROOT/build/stress/power_up_vddio_first_save.sp
.include $ROOT/benches/power_up_body.sp
.end
