* Nyash settling bench: full-scale steps early and late in track
* ----------------------------------------------------------------------------
* settle.sp : settling error 40 ns into hold, and VTRIM kick
* ----------------------------------------------------------------------------

.param trim_code    = 32
.param supply_start = 0
.include spice/nyash_th.spice
.include benches/common/sources.spice

* ---------------------------------------------------------------- stimulus
* four 50 ns track phases, each followed by 450 ns of hold for the final
* value; the input steps at the start of the first two tracks and 5 ns
* before the end of the last two, which leaves the amplifier 45 ns
.param t_clk = 600n
vclk_s   clk_s    0        pwl(0 0
+ {t_clk}       0  {t_clk+0.2n}       {vdd}  {t_clk+50n}       {vdd}  {t_clk+50.2n}       0
+ {t_clk+500n}  0  {t_clk+500.2n}     {vdd}  {t_clk+550n}      {vdd}  {t_clk+550.2n}      0
+ {t_clk+1000n} 0  {t_clk+1000.2n}    {vdd}  {t_clk+1050n}     {vdd}  {t_clk+1050.2n}     0
+ {t_clk+1500n} 0  {t_clk+1500.2n}    {vdd}  {t_clk+1550n}     {vdd}  {t_clk+1550.2n}     0)
rclk     clk_s    clk      100
vin_s    vin_s    0        pwl(0 0.25
+ {t_clk}        0.25  {t_clk+1n}     0.65
+ {t_clk+500n}   0.65  {t_clk+501n}   0.25
+ {t_clk+1045n}  0.25  {t_clk+1046n}  0.65
+ {t_clk+1545n}  0.65  {t_clk+1546n}  0.25)
rin      vin_s    vin      100

.tran 0.5n 2.6u
.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8 num_threads=1 klu

.control
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(clk) v(vout) v(xdut.vtrim)
run
let clk_pin = v(clk)
let vout_node = v(vout)
let vtrim_node = v(xdut.vtrim)
wrdata settle.dat clk_pin vout_node vtrim_node
.endc

.end
