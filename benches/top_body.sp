* Pislew whole-circuit bench with DATA quiet through calibration (VDDIO set by vio)

* DATA from 1650 ns at 5 ns a bit: 24 mixed bits, 16 alternating, then 25 ns at
* each level for the settled swing: 1101001110010110001101011010101010101010 11111 00000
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

.tran 1n 1910n
.include $ROOT/benches/top_core.sp
