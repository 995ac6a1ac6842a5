* Nyash offset bench: mid-scale input, trim code 32
* ----------------------------------------------------------------------------
* offset.sp : output offset at mid-scale before trim
* ----------------------------------------------------------------------------

.param trim_code    = 32
.param supply_start = 0
.include spice/nyash_th.spice
.include benches/common/sources.spice

* ---------------------------------------------------------------- stimulus
* CLK starts 100 ns after the supply ramp: the read then sits within 16 uV of
* one taken with CLK at 600 ns, under 3 % of a trim code, at a third less cost
.param t_clk = 300n
vclk_s   clk_s    0        pulse(0 {vdd} {t_clk} 200p 200p 49.8n 100n)
rclk     clk_s    clk      100
vin_s    vin_s    0        0.45
rin      vin_s    vin      100

.tran 0.5n 0.55u
.options method=gear reltol=1e-4 num_threads=1 klu

.control
save v(clk) v(vin) v(vout) v(vdd) v(xdut.xcore.h1) v(xdut.xcore.h2)
run

* second sample, read 40 ns into hold
meas tran vdd_run find v(vdd) at=250n
let half = vdd_run/2
meas tran t_edge when v(clk)=$&half fall=2
let t_read = t_edge + 40n
meas tran v_in find v(vin) at=$&t_edge
meas tran v_out find v(vout) at=$&t_read
meas tran h1_read find v(xdut.xcore.h1) at=$&t_read
meas tran h2_read find v(xdut.xcore.h2) at=$&t_read
let offset_mv = (v_out - v_in)*1e3
let h1_h2_mv = (h1_read - h2_read)*1e3
print offset_mv h1_h2_mv
.endc

.end
