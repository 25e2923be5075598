* Pislew whole circuit, 3.3 V mode, VREF missing: READY must stay low and PAD follow DATA

.param vio={vddio33}
.param vref_v=0

.include $ROOT/benches/top_stimulus.sp
.model pislew_ctrl_model d_cosim (simulation="$ROOT/build/logic/pislew_cosim.so" delay=100p)
.include $ROOT/cells/pislew.sp
.save v(pad_c) v(data_src) v(resetn) v(ready) v(vdd) v(vddio)
.save v(xdut.en_n0) v(xdut.en_n1) v(xdut.en_n2) v(xdut.en_n3)
.save v(xdut.en_p0) v(xdut.en_p1) v(xdut.en_p2) v(xdut.en_p3)

.options klu method=gear xtrtol=7
.tran 1n 1910n

.control
set filetype=binary
run
write top.raw
quit
.endc
.end
