* Nyash power bench: 10 MS/s with a full-scale sine about mid-scale
* ----------------------------------------------------------------------------
* power.sp : average power from the supply and every reference
* ----------------------------------------------------------------------------

.param trim_code    = 32
.param supply_start = 0
.include spice/nyash_th.spice
.include benches/common/sources.spice

* ---------------------------------------------------------------- stimulus
.param t_clk = 600n
vclk_s   clk_s    0        pulse(0 {vdd} {t_clk} 200p 200p 49.8n 100n)
rclk     clk_s    clk      100
vin_s    vin_s    0        sin(0.45 0.2 1.03meg {t_clk} 0 0)
rin      vin_s    vin      100

.tran 0.5n 1.8u
.options method=gear reltol=1e-4 num_threads=1 klu

.control
save vsupply#branch vref_s#branch vtlo_s#branch vthi_s#branch vin_s#branch v(vdd_s) v(clk) vclk_s#branch
run

* ten whole periods after the bias has settled
let p_total = -(v(vdd_s)*vsupply#branch + 0.45*vref_s#branch + 0.43*vtlo_s#branch + 0.47*vthi_s#branch)
meas tran p_avg avg p_total from=0.8u to=1.8u
let power_mw = p_avg*1e3
print power_mw
.endc

.end
