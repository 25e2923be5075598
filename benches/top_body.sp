* Pislew whole-circuit stimulus, load and run, shared by the whole-circuit decks (VDDIO set by vio)

* supplies: VDD first, then VDDIO
VVDD vdd 0 PWL(0 0 100n {vdd})
VVDDIO vddio 0 PWL(0 0 100n 0 300n {vio})

* bench sources through 200 ohm with 100 ps edges
* DATA from 1650 ns at 5 ns a bit: 24 mixed bits, 16 alternating, then 25 ns at
* each level for the settled swing: 1101001110010110001101011010101010101010 11111 00000
VRST resetn_src 0 PWL(0 0 400n 0 400.1n {vdd})
RRST resetn_src resetn 200
* the bus clock starts once both supplies are up, before RESETn is released
VCLK clk_src 0 PULSE(0 {vdd} 350n 100p 100p 4.9n 10n)
RCLK clk_src clk 200
VREFS vref_src 0 {vref_v}
RREF vref_src vref 1k
VDATA data_src 0 PWL(0.0n 0 1650.0n 0 1650.1n {vdd} 1660.0n {vdd} 1660.1n 0 1665.0n 0
+ 1665.1n {vdd} 1670.0n {vdd} 1670.1n 0 1680.0n 0 1680.1n {vdd} 1695.0n {vdd} 1695.1n 0
+ 1705.0n 0 1705.1n {vdd} 1710.0n {vdd} 1710.1n 0 1715.0n 0 1715.1n {vdd} 1725.0n {vdd}
+ 1725.1n 0 1740.0n 0 1740.1n {vdd} 1750.0n {vdd} 1750.1n 0 1755.0n 0 1755.1n {vdd}
+ 1760.0n {vdd} 1760.1n 0 1765.0n 0 1765.1n {vdd} 1775.0n {vdd} 1775.1n 0 1780.0n 0
+ 1780.1n {vdd} 1785.0n {vdd} 1785.1n 0 1790.0n 0 1790.1n {vdd} 1795.0n {vdd} 1795.1n 0
+ 1800.0n 0 1800.1n {vdd} 1805.0n {vdd} 1805.1n 0 1810.0n 0 1810.1n {vdd} 1815.0n {vdd}
+ 1815.1n 0 1820.0n 0 1820.1n {vdd} 1825.0n {vdd} 1825.1n 0 1830.0n 0 1830.1n {vdd}
+ 1835.0n {vdd} 1835.1n 0 1840.0n 0 1840.1n {vdd} 1845.0n {vdd} 1845.1n 0 1850.0n 0
+ 1850.1n {vdd} 1875.0n {vdd} 1875.1n 0)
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
