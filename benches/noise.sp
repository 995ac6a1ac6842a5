* Nyash sampled-noise bench: .noise of H1 - H2 in track
* ----------------------------------------------------------------------------
* noise.sp : kT/C noise of both hold capacitors, estimate
* ----------------------------------------------------------------------------

.param trim_code    = 32
.param supply_start = {vdd}
.include spice/nyash_th.spice
.include benches/common/sources.spice

* ---------------------------------------------------------------- stimulus
* CLK static high, so S1 and S2 are closed. The noise held on CH1 and CH2
* is the track-mode noise of H1 - H2 integrated far past the switch corner;
* ngspice has no periodic noise analysis, so this is an estimate.
vclk_s   clk_s    0        {vdd}
rclk     clk_s    clk      100
vin_s    vin_s    0        dc 0.45 ac 1
rin      vin_s    vin      100

.options num_threads=1

.control
op
noise v(xdut.xcore.h1, xdut.xcore.h2) vin_s dec 20 1k 200g
setplot noise2
let ktc_uv = onoise_total*1e6
print ktc_uv
.endc

.end
