* Nyash switch driver bench: sampling edge, non-overlap and supply current
* ----------------------------------------------------------------------------
* driver.sp : non-overlap switch driver bench
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply
vsup     vsup     0        pwl(0 0 20n {vdd})
rsup     vsup     vdd      0.1

* ---------------------------------------------------------------- clock
* CLK high tracks; falling edges (samples) at 100, 200 and 300 ns
vclk_s   clk_s    0        pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk     clk_s    clk      100

* power-down held low
vpd_s    pd_s     0        0
rpd      pd_s     pd       1k

xdut     vdd 0 clk trk trk_b hold pd  nyash_driver

* ---------------------------------------------------------------- switch load
* NMOS and PMOS of the two sample switches and the charge-cancelling
* dummies on TRK_B, channels at mid-scale
vin_s    vin_s    0        0.45
rin      vin_s    vin      100

xs1n     vin  trk    vin  0    sky130_fd_pr__nfet_01v8_lvt  L=0.15  W=40  nf=4
+ ad='int((4+1)/2) * 40/4 * 0.29'  as='int((4+2)/2) * 40/4 * 0.29'
+ pd='2*int((4+1)/2) * (40/4 + 0.29)'  ps='2*int((4+2)/2) * (40/4 + 0.29)'
+ nrd='0.29 / 40'  nrs='0.29 / 40'  sa=0  sb=0  sd=0  mult=1  m=1
xs2n     vin  trk    vin  0    sky130_fd_pr__nfet_01v8_lvt  L=0.15  W=40  nf=4
+ ad='int((4+1)/2) * 40/4 * 0.29'  as='int((4+2)/2) * 40/4 * 0.29'
+ pd='2*int((4+1)/2) * (40/4 + 0.29)'  ps='2*int((4+2)/2) * (40/4 + 0.29)'
+ nrd='0.29 / 40'  nrs='0.29 / 40'  sa=0  sb=0  sd=0  mult=1  m=1
xs1p     vin  trk_b  vin  vdd  sky130_fd_pr__pfet_01v8      L=0.15  W=20  nf=2
+ ad='int((2+1)/2) * 20/2 * 0.29'  as='int((2+2)/2) * 20/2 * 0.29'
+ pd='2*int((2+1)/2) * (20/2 + 0.29)'  ps='2*int((2+2)/2) * (20/2 + 0.29)'
+ nrd='0.29 / 20'  nrs='0.29 / 20'  sa=0  sb=0  sd=0  mult=1  m=1
xs2p     vin  trk_b  vin  vdd  sky130_fd_pr__pfet_01v8      L=0.15  W=20  nf=2
+ ad='int((2+1)/2) * 20/2 * 0.29'  as='int((2+2)/2) * 20/2 * 0.29'
+ pd='2*int((2+1)/2) * (20/2 + 0.29)'  ps='2*int((2+2)/2) * (20/2 + 0.29)'
+ nrd='0.29 / 20'  nrs='0.29 / 20'  sa=0  sb=0  sd=0  mult=1  m=1

xs1d     vin  trk_b  vin  0    sky130_fd_pr__nfet_01v8_lvt  L=0.15  W=20  nf=2
+ ad='int((2+1)/2) * 20/2 * 0.29'  as='int((2+2)/2) * 20/2 * 0.29'
+ pd='2*int((2+1)/2) * (20/2 + 0.29)'  ps='2*int((2+2)/2) * (20/2 + 0.29)'
+ nrd='0.29 / 20'  nrs='0.29 / 20'  sa=0  sb=0  sd=0  mult=1  m=1
xs2d     vin  trk_b  vin  0    sky130_fd_pr__nfet_01v8_lvt  L=0.15  W=20  nf=2
+ ad='int((2+1)/2) * 20/2 * 0.29'  as='int((2+2)/2) * 20/2 * 0.29'
+ pd='2*int((2+1)/2) * (20/2 + 0.29)'  ps='2*int((2+2)/2) * (20/2 + 0.29)'
+ nrd='0.29 / 20'  nrs='0.29 / 20'  sa=0  sb=0  sd=0  mult=1  m=1

* estimated wire load
cwtrk    trk      0        30f
cwtrkb   trk_b    0        30f

* converter input
chold    hold     0        20f

* ---------------------------------------------------------------- analysis
.save v(vsup) v(trk) v(trk_b) v(hold) i(vsup)
.tran 2p 380n 0 20p
.options num_threads=1 klu

.control
run

meas tran vdd_run find v(vsup) at=290n
let v10 = 0.1*vdd_run
let v50 = 0.5*vdd_run
let v90 = 0.9*vdd_run

* ---------------------------------------------------------------- phase levels
* An inverted or stuck output must void the run, not pass as a large gap.
meas tran trk_in_hold   find v(trk)  at=325n
meas tran hold_in_hold  find v(hold) at=325n
meas tran trk_in_track  find v(trk)  at=375n
meas tran hold_in_track find v(hold) at=375n
if (trk_in_hold > v10) | (hold_in_hold < v90) | (trk_in_track < v90) | (hold_in_track > v10)
  echo Error: TRK or HOLD has the wrong level in hold or in track
end

* ---------------------------------------------------------------- sampling edge
* third sample, CLK falls at 300 ns; HOLD must rise within that hold phase
meas tran trk_fall    trig v(trk) val=$&v90 fall=1 td=290n targ v(trk) val=$&v10 fall=1 td=290n
meas tran t_trk_fall  when v(trk)=$&v50   fall=1 from=290n to=340n
meas tran t_trkb_rise when v(trk_b)=$&v50 rise=1 from=290n to=340n
meas tran t_hold_rise when v(hold)=$&v50  rise=1 from=290n to=340n

* ---------------------------------------------------------------- track edge
* CLK rises at 350 ns
meas tran t_hold_fall when v(hold)=$&v50  fall=1 from=340n to=380n
meas tran t_trk_rise  when v(trk)=$&v50   rise=1 from=340n to=380n

* ---------------------------------------------------------------- supply current
* two whole periods, each holding one rising and one falling CLK edge
meas tran idd_avg avg i(vsup) from=125n to=325n

* ---------------------------------------------------------------- figures
let trk_fall_ps  = trk_fall*1e12
let trk_cross_ps = abs(t_trkb_rise - t_trk_fall)*1e12
let gap_fall_ns  = (t_hold_rise - t_trk_fall)*1e9
let gap_rise_ns  = (t_trk_rise - t_hold_fall)*1e9
let idd_ua       = -idd_avg*1e6
print trk_fall_ps trk_cross_ps gap_fall_ns gap_rise_ns idd_ua
.endc

.end
