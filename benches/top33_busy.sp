* Pislew whole circuit, 3.3 V mode, DATA at 200 Mb/s from just after RESETn release through calibration

.param vio={vddio33}
.param vref_v=0.9

.model pislew_ctrl_model d_cosim (simulation="$ROOT/build/logic/pislew_cosim.so" delay=100p)
.save v(pad) v(pad_c) v(data_src) v(resetn) v(ready) v(vdd) v(vddio) i(vvdd) i(vvddio)
.save v(xdut.go) v(xdut.ntrip) v(xdut.ptrip) v(xdut.vmid) v(xdut.bias_ok)
.save v(xdut.en_n0) v(xdut.en_n1) v(xdut.en_n2) v(xdut.en_n3)
.save v(xdut.en_p0) v(xdut.en_p1) v(xdut.en_p2) v(xdut.en_p3)

* DATA from 420 ns, a 40-bit block repeated: runs of five, 16 alternating bits, then
* isolated bits, 1111100000 1010101010101010 00100110110100. The eighth block, from
* 1820 ns, comes after READY at every corner and carries the measured stretch
VDATA data_src 0 PWL(0.0n 0 0.1n {vdd} 25.0n {vdd} 25.1n 0 50.0n 0 50.1n {vdd} 55.0n {vdd}
+ 55.1n 0 60.0n 0 60.1n {vdd} 65.0n {vdd} 65.1n 0 70.0n 0 70.1n {vdd} 75.0n {vdd} 75.1n 0
+ 80.0n 0 80.1n {vdd} 85.0n {vdd} 85.1n 0 90.0n 0 90.1n {vdd} 95.0n {vdd} 95.1n 0 100.0n 0
+ 100.1n {vdd} 105.0n {vdd} 105.1n 0 110.0n 0 110.1n {vdd} 115.0n {vdd} 115.1n 0 120.0n 0
+ 120.1n {vdd} 125.0n {vdd} 125.1n 0 140.0n 0 140.1n {vdd} 145.0n {vdd} 145.1n 0 155.0n 0
+ 155.1n {vdd} 165.0n {vdd} 165.1n 0 170.0n 0 170.1n {vdd} 180.0n {vdd} 180.1n 0 185.0n 0
+ 185.1n {vdd} 190.0n {vdd} 190.1n 0 200.0n 0) td=420n r=0

.tran 1n 1960n
.include $ROOT/benches/top_core.sp
.end
