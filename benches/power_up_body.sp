* Pislew power-up body, 3.3 V mode: the deck sets t_vdd and t_vddio (ramp starts) and t_rst

* supplies: VDD ramps in 100 ns, VDDIO in 200 ns, in the order the deck sets
VVDD vdd 0 PWL(0 0 {t_vdd} 0 {t_vdd + 100n} {vdd})
VVDDIO vddio 0 PWL(0 0 {t_vddio} 0 {t_vddio + 200n} {vddio33})

* bench sources through 200 ohm with 100 ps edges. DATA and CLK come from the core, so they
* start only once VDD is up; DATA alternates at 200 Mb/s from then on, through both ramps
VRST resetn_src 0 PWL(0 0 {t_rst} 0 {t_rst + 100p} {vdd})
RRST resetn_src resetn 200
VCLK clk_src 0 PULSE(0 {vdd} {t_vdd + 100n} 100p 100p 4.9n 10n)
RCLK clk_src clk 200
VREFS vref_src 0 PWL(0 0 {t_vdd} 0 {t_vdd + 100n} 0.9)
RREF vref_src vref 1k
VDATA data_src 0 PULSE(0 {vdd} {t_vdd + 105n} 100p 100p 4.9n 10n)
RDATA data_src data 200

* board load
RPAD pad pad_c 5
CPAD pad_c 0 10p
XLRDY ready 0 0 vdd vdd ready_ld sky130_fd_sc_hd__inv_1

XDUT data resetn clk vref pad ready vdd vddio 0 pislew
.include $ROOT/cells/pislew.sp

* gear: trapezoidal integration at this trtol rings into false stress peaks
.options klu method=gear xtrtol=7
.tran 1n {t_end}

* the post script reads the raw file; quit keeps batch mode from running .tran twice
.control
set filetype=binary
run
write power_up.raw
quit
.endc
