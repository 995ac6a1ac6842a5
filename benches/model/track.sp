* Nyash model bench: DC transfer, switch resistance and amplifier gains in track
* ----------------------------------------------------------------------------
* track.sp : static track state, DC sweeps and .ac of the amplifier
* ----------------------------------------------------------------------------

.param trim_code    = 32
.param supply_start = {vdd}
.include spice/nyash_th.spice
.include benches/common/sources.spice

* ---------------------------------------------------------------- stimulus
* CLK static high, so S1 and S2 stay closed and H1, H2 follow VIN, VREF
vclk_s   clk_s    0        {vdd}
rclk     clk_s    clk      100
vin_s    vin_s    0        dc 0.45
rin      vin_s    vin      100

* probe current into H1, which runs back to VIN through S1
iprobe   0        xdut.xcore.h1  dc 0

.options num_threads=1

.control
set numdgt=12
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- DC transfer
dc vin_s 0.25 0.65 0.05
let vin_node = v(vin)
let vout_node = v(vout)
let h1_node = v(xdut.xcore.h1)
wrdata track_dc.dat vin_node vout_node h1_node

* ---------------------------------------------------------------- switch resistance
alter iprobe dc = 10u
dc vin_s 0.25 0.65 0.05
let vin_node = v(vin)
let h1_node = v(xdut.xcore.h1)
wrdata track_probe.dat vin_node h1_node
alter iprobe dc = 0

* ---------------------------------------------------------------- amplifier gains
* differential: VIN alone; common mode: VIN and VREF together
alter vin_s acmag = 1
ac lin 100 0.5meg 50meg
let h1_re = real(v(xdut.xcore.h1))
let h1_im = imag(v(xdut.xcore.h1))
let h2_re = real(v(xdut.xcore.h2))
let h2_im = imag(v(xdut.xcore.h2))
let out_re = real(v(vout))
let out_im = imag(v(vout))
wrdata track_dm.dat h1_re h1_im h2_re h2_im out_re out_im

alter vref_s acmag = 1
ac lin 100 0.5meg 50meg
let h1_re = real(v(xdut.xcore.h1))
let h1_im = imag(v(xdut.xcore.h1))
let h2_re = real(v(xdut.xcore.h2))
let h2_im = imag(v(xdut.xcore.h2))
let out_re = real(v(vout))
let out_im = imag(v(vout))
wrdata track_cm.dat h1_re h1_im h2_re h2_im out_re out_im

* ---------------------------------------------------------------- trim step
op
let vtrim_code32 = v(xdut.vtrim)
print vtrim_code32
alterparam trim_code = 40
reset
op
let vtrim_code40 = v(xdut.vtrim)
print vtrim_code40
.endc

.end
