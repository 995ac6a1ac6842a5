* Nyash power-down bench: supply current asleep, then the wake to a settled sample
* ----------------------------------------------------------------------------
* powerdown.sp : power-down current and wake time
* ----------------------------------------------------------------------------

.param trim_code    = 32
.param supply_start = 0
.include spice/nyash_th.spice
.include benches/common/sources.spice

* ---------------------------------------------------------------- power-down
* PD high from 1.45 to 2.72 us, falling in hold; these override the
* defaults of sources.spice
.param pd_rise = 1.45u
.param pd_fall = 2.72u

* ---------------------------------------------------------------- stimulus
* 3.75 MHz is 3 cycles in 8 samples, so every eighth sample repeats: the 8
* samples before PD rises are the settled reference of the 10 after it falls
.param t_clk = 250n
vclk_s   clk_s    0        pulse(0 {vdd} {t_clk} 200p 200p 49.8n 100n)
rclk     clk_s    clk      100
vin_s    vin_s    0        sin(0.45 0.2 3.75meg {t_clk} 0 0)
rin      vin_s    vin      100

.tran 0.5n 3.75u
.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8 num_threads=1 klu

.control
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(clk) v(vout) v(pd) v(hold) vsupply#branch vibias#branch
run
let clk_pin = v(clk)
let vout_node = v(vout)
let pd_pin = v(pd)
let hold_pin = v(hold)
let supply_ua = -(vsupply#branch + vibias#branch)*1e6
wrdata pd.dat clk_pin vout_node pd_pin hold_pin supply_ua
.endc

.end
