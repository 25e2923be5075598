* Pislew whole circuit, 3.3 V mode, VREF missing: READY must stay low and PAD follow DATA

.param vio={vddio33}
.param vref_v=0

.model pislew_ctrl_model d_cosim (simulation="$ROOT/build/logic/pislew_cosim.so" delay=100p)
.save v(pad_c) v(data_src) v(resetn) v(ready) v(vdd) v(vddio)
.save v(xdut.en_n0) v(xdut.en_n1) v(xdut.en_n2) v(xdut.en_n3)
.save v(xdut.en_p0) v(xdut.en_p1) v(xdut.en_p2) v(xdut.en_p3)
.include $ROOT/benches/top_body.sp
.end
