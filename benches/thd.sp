* Nyash distortion bench: 64 coherent held samples of a near-Nyquist sine
* ----------------------------------------------------------------------------
* thd.sp : held-sample THD at 31/64 of the sample rate
* ----------------------------------------------------------------------------

.param trim_code    = 32
.param supply_start = 0
.include spice/nyash_th.spice
.include benches/common/sources.spice

* ---------------------------------------------------------------- stimulus
* 31 cycles in 64 samples at 10 MS/s gives 4.84375 MHz, coherent
.param t_clk = 600n
vclk_s   clk_s    0        pulse(0 {vdd} {t_clk} 200p 200p 49.8n 100n)
rclk     clk_s    clk      100
vin_s    vin_s    0        sin(0.45 0.2 4.84375meg {t_clk} 0 0)
rin      vin_s    vin      100

* A 1 ns step ceiling reads THD 0.04 dB (tt) to 0.10 dB (ss_hot) higher
* than 0.5 ns, at three quarters of the run time
.tran 1n 7.35u
.options method=gear reltol=1e-4 num_threads=1 klu

.control
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(clk) v(vout) v(xdut.xcore.h1) v(xdut.xcore.h2)
run
let clk_pin = v(clk)
let vout_node = v(vout)
let h1_node = v(xdut.xcore.h1)
let h2_node = v(xdut.xcore.h2)
wrdata thd.dat clk_pin vout_node h1_node h2_node
.endc

.end
