* Nyash model bench: held samples at nine static input levels
* ----------------------------------------------------------------------------
* pedestal.sp : held output against a static input, 0.25 to 0.65 V
* ----------------------------------------------------------------------------

.param trim_code    = 32
.param supply_start = 0
.include spice/nyash_th.spice
.include benches/common/sources.spice

* ---------------------------------------------------------------- stimulus
* CLK high tracks; each level is set 5 ns before its track phase and held
* through it, so the held value carries no tracking error
.param t_clk = 600n
vclk_s   clk_s    0        pulse(0 {vdd} {t_clk} 200p 200p 49.8n 100n)
rclk     clk_s    clk      100
vin_s    vin_s    0        pwl(0 0.25
+ {t_clk+95n}  0.25   {t_clk+97n}  0.30   {t_clk+195n} 0.30   {t_clk+197n} 0.35
+ {t_clk+295n} 0.35   {t_clk+297n} 0.40   {t_clk+395n} 0.40   {t_clk+397n} 0.45
+ {t_clk+495n} 0.45   {t_clk+497n} 0.50   {t_clk+595n} 0.50   {t_clk+597n} 0.55
+ {t_clk+695n} 0.55   {t_clk+697n} 0.60   {t_clk+795n} 0.60   {t_clk+797n} 0.65)
rin      vin_s    vin      100

.tran 0.5n 1.5u
.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8 num_threads=1 klu

.control
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(clk) v(vin) v(vout)
run
let clk_pin = v(clk)
let vin_node = v(vin)
let vout_node = v(vout)
linearize clk_pin vin_node vout_node
wrdata pedestal.dat clk_pin vin_node vout_node
.endc

.end
