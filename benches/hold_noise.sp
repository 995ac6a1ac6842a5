* Nyash hold-noise bench: .noise of VOUT in hold with the split by device
* ----------------------------------------------------------------------------
* hold_noise.sp : output noise in hold, whole band and 100 to 200 MHz
* ----------------------------------------------------------------------------

.param trim_code    = 32
.param supply_start = {vdd}
.include spice/nyash_th.spice
.include benches/common/sources.spice

* ---------------------------------------------------------------- stimulus
* CLK static low, so S1 and S2 stay open, and each hold node is pinned to
* mid-scale through 100 Mohm, as in the model's hold bench. The figures are
* estimates from .noise of this held state, because ngspice has no periodic
* noise analysis.
vclk_s   clk_s    0        0
rclk     clk_s    clk      100
vin_s    vin_s    0        dc 0.45 ac 1
rin      vin_s    vin      100
vpin_s   pin_s    0        0.45
rpin1    pin_s    xdut.xcore.h1  100meg
rpin2    pin_s    xdut.xcore.h2  100meg

* KLU breaks .noise, so the sparse solver is used.
.options num_threads=1 sparse

.control
set numdgt=8
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- whole band
noise v(vout) vin_s dec 20 100k 10g 1
setplot noise2
print all > noise_split.txt
setplot noise1
wrdata noise_density.dat onoise_spectrum

* ---------------------------------------------------------------- 100 to 200 MHz
noise v(vout) vin_s lin 41 100meg 200meg 1
setplot noise4
print all > noise_hump.txt
.endc

.end
