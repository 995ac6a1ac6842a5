* Nyash model bench: hold-node capacitance, leakage and output noise in hold
* ----------------------------------------------------------------------------
* hold.sp : static hold state, .ac probes and .noise
* ----------------------------------------------------------------------------

.param trim_code    = 32
.param supply_start = {vdd}
.include spice/nyash_th.spice
.include benches/common/sources.spice

* ---------------------------------------------------------------- stimulus
* CLK static low, so S1 and S2 stay open. Nothing else fixes the hold nodes
* at DC, so 100 Mohm from a mid-scale source does: far above their 20 kohm
* at 5 MHz, and the current it carries is the hold-node leakage.
vclk_s   clk_s    0        0
rclk     clk_s    clk      100
vin_s    vin_s    0        dc 0.45
rin      vin_s    vin      100
vpin_s   pin_s    0        0.45
rpin1    pin_s    xdut.xcore.h1  100meg
rpin2    pin_s    xdut.xcore.h2  100meg

* probe currents into the hold nodes
iprobe1  0        xdut.xcore.h1  dc 0
iprobe2  0        xdut.xcore.h2  dc 0

.options num_threads=1

.control
set numdgt=12
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- leakage
op
let leak_h1_pa = (v(pin_s) - v(xdut.xcore.h1))/100e6*1e12
let leak_h2_pa = (v(pin_s) - v(xdut.xcore.h2))/100e6*1e12
print leak_h1_pa leak_h2_pa

* ---------------------------------------------------------------- capacitance
* 1 A into one hold node at a time
alter iprobe1 acmag = 1
ac lin 100 0.5meg 50meg
let h1_re = real(v(xdut.xcore.h1))
let h1_im = imag(v(xdut.xcore.h1))
let h2_re = real(v(xdut.xcore.h2))
let h2_im = imag(v(xdut.xcore.h2))
wrdata hold_probe1.dat h1_re h1_im h2_re h2_im

alter iprobe1 acmag = 0
alter iprobe2 acmag = 1
ac lin 100 0.5meg 50meg
let h1_re = real(v(xdut.xcore.h1))
let h1_im = imag(v(xdut.xcore.h1))
let h2_re = real(v(xdut.xcore.h2))
let h2_im = imag(v(xdut.xcore.h2))
wrdata hold_probe2.dat h1_re h1_im h2_re h2_im
alter iprobe2 acmag = 0

* ---------------------------------------------------------------- output noise
* From 100 kHz, far above the pins' 0.7 kHz corner, so the output noise is
* the amplifier's and the trim DAC's; an estimate, as ngspice has no
* periodic noise analysis.
alter vin_s acmag = 1
noise v(vout) vin_s dec 20 100k 10g
let amp_noise_uv = onoise_total*1e6
print amp_noise_uv
.endc

.end
