* Nyash core hold bench: VIN coupling onto H1 against H2 in hold
* ----------------------------------------------------------------------------
* core_hold.sp : hold-mode coupling of the sampling core
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- timing
.param t_ramp  = 200n
.param t_track = 250n
.param t_hold  = 600n
.param t_edge  = 200p
.param t_sine  = 750n

* ---------------------------------------------------------------- supply
vsup     vsup     0        pwl(0 0 {t_ramp} {vdd})
rsup     vsup     vdd      0.1

* ---------------------------------------------------------------- inputs
* VIN carries the full-scale 5 MHz sine in hold only; both hold nodes are
* sampled at mid-scale before it starts.
vin_s    vin_s    0        sin(0.45 0.2 5meg {t_sine} 0 0)
rin      vin_s    vin      100
vref_s   vref_s   0        0.45
rref     vref_s   vref     100

* ---------------------------------------------------------------- switch phases
* One track phase, then a long hold. The driver's output stage is stood in
* for by 50 ohm, and TRK_B follows the supply ramp so that S1 p stays off.
vtrk_s   trk_s    0        pwl(0 0 {t_track} 0 {t_track+t_edge} {vdd}
+                              {t_hold} {vdd} {t_hold+t_edge} 0)
rtrk     trk_s    trk      50
vtrkb_s  trkb_s   0        pwl(0 0 {t_ramp} {vdd} {t_track} {vdd} {t_track+t_edge} 0
+                              {t_hold} 0 {t_hold+t_edge} {vdd})
rtrkb    trkb_s   trk_b    50

* ---------------------------------------------------------------- bias and loads
* PB from a diode sized as the bias cell's, at its 50 uA
ipb      pb       0        pwl(0 0 {t_ramp} 50u)
xmpb     pb  pb  vdd  vdd  sky130_fd_pr__pfet_01v8      L=1  W=100  nf=10
+ ad='int((10+1)/2) * 100/10 * 0.29'  as='int((10+2)/2) * 100/10 * 0.29'
+ pd='2*int((10+1)/2) * (100/10 + 0.29)'  ps='2*int((10+2)/2) * (100/10 + 0.29)'
+ nrd='0.29 / 100'  nrs='0.29 / 100'  sa=0  sb=0  sd=0  mult=1  m=1

* DA and DB each into one diode at the current density of the amplifier's
* mirror input, which takes the side's whole 400 uA at the same voltage
xmda     da  da  0    0    sky130_fd_pr__nfet_01v8_lvt  L=1  W=400  nf=40
+ ad='int((40+1)/2) * 400/40 * 0.29'  as='int((40+2)/2) * 400/40 * 0.29'
+ pd='2*int((40+1)/2) * (400/40 + 0.29)'  ps='2*int((40+2)/2) * (400/40 + 0.29)'
+ nrd='0.29 / 400'  nrs='0.29 / 400'  sa=0  sb=0  sd=0  mult=1  m=1
xmdb     db  db  0    0    sky130_fd_pr__nfet_01v8_lvt  L=1  W=400  nf=40
+ ad='int((40+1)/2) * 400/40 * 0.29'  as='int((40+2)/2) * 400/40 * 0.29'
+ pd='2*int((40+1)/2) * (400/40 + 0.29)'  ps='2*int((40+2)/2) * (400/40 + 0.29)'
+ nrd='0.29 / 400'  nrs='0.29 / 400'  sa=0  sb=0  sd=0  mult=1  m=1

* pair 2 held at mid-scale
vout_s   vout_s   0        0.45
rout     vout_s   vout     100
vtrim_s  vtrim_s  0        0.45
rtrim    vtrim_s  vtrim    1k

xcore    vdd 0 vin vref vtrim vout trk trk_b pb da db  nyash_core

* ---------------------------------------------------------------- analysis
.tran 0.5n 2.95u 0 2n
.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8 num_threads=1

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(xcore.h1) v(xcore.h2)
run
let vin_node = v(vin)
let diff_node = v(xcore.h1) - v(xcore.h2)
linearize vin_node diff_node
wrdata core.dat vin_node diff_node
.endc

.end
