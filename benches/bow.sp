* Nyash static bow bench: closed-loop DC transfer in track
* ----------------------------------------------------------------------------
* bow.sp : VOUT against VIN over the input range, CLK held high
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

.options num_threads=1

.control
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xdut.da) v(xdut.db)
dc vin_s 0.25 0.65 0.025
let vin_node = v(vin)
let vout_node = v(vout)
let da_node = v(xdut.da)
let db_node = v(xdut.db)
wrdata bow.dat vin_node vout_node da_node db_node
.endc

.end
