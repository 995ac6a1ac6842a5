* Nyash feedthrough bench: 2 us of hold under a 5 MHz full-scale input
* ----------------------------------------------------------------------------
* feedthrough.sp : hold-mode feedthrough and its numerical floor
* ----------------------------------------------------------------------------

.param trim_code    = 32
.param supply_start = 0
.include spice/nyash_th.spice
.include benches/common/sources.spice

* ---------------------------------------------------------------- stimulus
* one track phase at mid-scale, then a long hold while VIN swings
.param t_clk  = 600n
.param t_sine = 750n
.param f_in   = 5meg
vclk_s   clk_s    0        pwl(0 0 {t_clk} 0 {t_clk+200p} {vdd} {t_clk+50n} {vdd} {t_clk+50.2n} 0)
rclk     clk_s    clk      100
vin_s    vin_s    0        sin(0.45 0.2 {f_in} {t_sine} 0 0)
rin      vin_s    vin      100

.tran 0.5n 2.95u
.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8 num_threads=1 klu

.control
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(clk) v(vin) v(vout)
run
let vin_node = v(vin)
let vout_node = v(vout)
linearize vin_node vout_node
wrdata ft.dat vin_node vout_node
.endc

.end
