* Pislew whole-circuit stimulus and load, shared by top33 and top18 (VDDIO set by vio)

* supplies: VDD first, then VDDIO
VVDD vdd 0 PWL(0 0 100n {vdd})
VVDDIO vddio 0 PWL(0 0 100n 0 300n {vio})

* bench sources through 200 ohm with 100 ps edges
VRST resetn_src 0 PWL(0 0 400n 0 400.1n {vdd})
RRST resetn_src resetn 200
VCLK clk_src 0 PULSE(0 {vdd} 0 100p 100p 4.9n 10n)
RCLK clk_src clk 200
VREFS vref_src 0 0.9
RREF vref_src vref 1k
VDATA data_src 0 PWL(0 0 1800.0n 0 1800.1n {vdd} 1810.0n {vdd} 1810.1n 0
+ 1815.0n 0 1815.1n {vdd} 1820.0n {vdd} 1820.1n 0 1830.0n 0 1830.1n {vdd}
+ 1845.0n {vdd} 1845.1n 0 1855.0n 0 1855.1n {vdd} 1860.0n {vdd} 1860.1n 0
+ 1865.0n 0 1865.1n {vdd} 1875.0n {vdd} 1875.1n 0 1890.0n 0 1890.1n {vdd}
+ 1900.0n {vdd} 1900.1n 0 1905.0n 0 1905.1n {vdd} 1910.0n {vdd} 1910.1n 0
+ 1915.0n 0 1915.1n {vdd} 1925.0n {vdd} 1925.1n 0 1930.0n 0 1930.1n {vdd}
+ 1935.0n {vdd} 1935.1n 0 1940.0n 0 1940.1n {vdd} 1945.0n {vdd} 1945.1n 0
+ 1950.0n 0 1950.1n {vdd} 1955.0n {vdd} 1955.1n 0 1960.0n 0 1960.1n {vdd}
+ 1965.0n {vdd} 1965.1n 0 1970.0n 0 1970.1n {vdd} 1975.0n {vdd} 1975.1n 0
+ 1980.0n 0 1980.1n {vdd} 1985.0n {vdd} 1985.1n 0 1990.0n 0 1990.1n {vdd}
+ 1995.0n {vdd} 1995.1n 0)
RDATA data_src data 200

* board load
RPAD pad pad_c 5
CPAD pad_c 0 10p
* READY goes to a core gate
XLRDY ready 0 0 vdd vdd ready_ld sky130_fd_sc_hd__inv_1

XDUT data resetn clk vref pad ready vdd vddio 0 pislew


