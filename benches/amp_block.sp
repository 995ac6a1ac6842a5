* Nyash amplifier block bench: loop gain as a follower into 2 pF
* ----------------------------------------------------------------------------
* amp_block.sp : phase margin of the amplifier with the core's input pairs
* ----------------------------------------------------------------------------

.include build/nyash_bias.spice

* ---------------------------------------------------------------- supply and references
vsupply  vdd_s    0        {vdd}
rsupply  vdd_s    vdd      0.1
vref_s   vref_s   0        0.45
rref     vref_s   vref     100
vin_s    vin_s    0        0.45
rin      vin_s    vin      100
vtrim_s  vtrim_s  0        0.45
rtrim    vtrim_s  vtrim    1k
vpd_s    pd_s     0        0
rpd      pd_s     pd       1k

* bias current, drawn out of the pin
ibias    ibias_m  0        10u
ribias   ibias_m  0        10meg
vibias   ibias    ibias_m  0

xbias    vdd 0 ibias pb pl nb vref pd  nyash_bias

* ---------------------------------------------------------------- input pairs
* The core's tails, pair halves and degeneration, in track: pair 1 sees VIN
* and VREF, pair 2 sees VTRIM and the output through the loop break.
.param tail_w = 400
.param tail_f = 40
.param pair_w = 160
.param pair_f = 16

xta1     t1a  pb    vdd  vdd  sky130_fd_pr__pfet_01v8      L=1  W={tail_w}  nf={tail_f}
+ ad={int((tail_f+1)/2)*tail_w/tail_f*0.29}  as={int((tail_f+2)/2)*tail_w/tail_f*0.29}
+ pd={2*int((tail_f+1)/2)*(tail_w/tail_f+0.29)}  ps={2*int((tail_f+2)/2)*(tail_w/tail_f+0.29)}
+ nrd={0.29/tail_w}  nrs={0.29/tail_w}  sa=0  sb=0  sd=0  mult=1  m=1
xtb1     t1b  pb    vdd  vdd  sky130_fd_pr__pfet_01v8      L=1  W={tail_w}  nf={tail_f}
+ ad={int((tail_f+1)/2)*tail_w/tail_f*0.29}  as={int((tail_f+2)/2)*tail_w/tail_f*0.29}
+ pd={2*int((tail_f+1)/2)*(tail_w/tail_f+0.29)}  ps={2*int((tail_f+2)/2)*(tail_w/tail_f+0.29)}
+ nrd={0.29/tail_w}  nrs={0.29/tail_w}  sa=0  sb=0  sd=0  mult=1  m=1
xta2     t2a  pb    vdd  vdd  sky130_fd_pr__pfet_01v8      L=1  W={tail_w}  nf={tail_f}
+ ad={int((tail_f+1)/2)*tail_w/tail_f*0.29}  as={int((tail_f+2)/2)*tail_w/tail_f*0.29}
+ pd={2*int((tail_f+1)/2)*(tail_w/tail_f+0.29)}  ps={2*int((tail_f+2)/2)*(tail_w/tail_f+0.29)}
+ nrd={0.29/tail_w}  nrs={0.29/tail_w}  sa=0  sb=0  sd=0  mult=1  m=1
xtb2     t2b  pb    vdd  vdd  sky130_fd_pr__pfet_01v8      L=1  W={tail_w}  nf={tail_f}
+ ad={int((tail_f+1)/2)*tail_w/tail_f*0.29}  as={int((tail_f+2)/2)*tail_w/tail_f*0.29}
+ pd={2*int((tail_f+1)/2)*(tail_w/tail_f+0.29)}  ps={2*int((tail_f+2)/2)*(tail_w/tail_f+0.29)}
+ nrd={0.29/tail_w}  nrs={0.29/tail_w}  sa=0  sb=0  sd=0  mult=1  m=1

xma1     da   vref  t1a  vdd  sky130_fd_pr__pfet_01v8_lvt  L=1  W={pair_w}  nf={pair_f}
+ ad={int((pair_f+1)/2)*pair_w/pair_f*0.29}  as={int((pair_f+2)/2)*pair_w/pair_f*0.29}
+ pd={2*int((pair_f+1)/2)*(pair_w/pair_f+0.29)}  ps={2*int((pair_f+2)/2)*(pair_w/pair_f+0.29)}
+ nrd={0.29/pair_w}  nrs={0.29/pair_w}  sa=0  sb=0  sd=0  mult=1  m=1
xmb1     db   vin   t1b  vdd  sky130_fd_pr__pfet_01v8_lvt  L=1  W={pair_w}  nf={pair_f}
+ ad={int((pair_f+1)/2)*pair_w/pair_f*0.29}  as={int((pair_f+2)/2)*pair_w/pair_f*0.29}
+ pd={2*int((pair_f+1)/2)*(pair_w/pair_f+0.29)}  ps={2*int((pair_f+2)/2)*(pair_w/pair_f+0.29)}
+ nrd={0.29/pair_w}  nrs={0.29/pair_w}  sa=0  sb=0  sd=0  mult=1  m=1
xma2     da   fb    t2a  vdd  sky130_fd_pr__pfet_01v8_lvt  L=1  W={pair_w}  nf={pair_f}
+ ad={int((pair_f+1)/2)*pair_w/pair_f*0.29}  as={int((pair_f+2)/2)*pair_w/pair_f*0.29}
+ pd={2*int((pair_f+1)/2)*(pair_w/pair_f+0.29)}  ps={2*int((pair_f+2)/2)*(pair_w/pair_f+0.29)}
+ nrd={0.29/pair_w}  nrs={0.29/pair_w}  sa=0  sb=0  sd=0  mult=1  m=1
xmb2     db   vtrim t2b  vdd  sky130_fd_pr__pfet_01v8_lvt  L=1  W={pair_w}  nf={pair_f}
+ ad={int((pair_f+1)/2)*pair_w/pair_f*0.29}  as={int((pair_f+2)/2)*pair_w/pair_f*0.29}
+ pd={2*int((pair_f+1)/2)*(pair_w/pair_f+0.29)}  ps={2*int((pair_f+2)/2)*(pair_w/pair_f+0.29)}
+ nrd={0.29/pair_w}  nrs={0.29/pair_w}  sa=0  sb=0  sd=0  mult=1  m=1

xrd1     t1b  t1a   0    sky130_fd_pr__res_high_po  W=1.41  L=3  mult=1  m=1
xrd2     t2b  t2a   0    sky130_fd_pr__res_high_po  W=1.41  L=3  mult=1  m=1

* ---------------------------------------------------------------- amplifier and loop break
* A 1 GH choke closes the loop at DC only, and the test signal enters the
* pair 2 gate through 1 F, as in the macro's phase margin bench.
xdut     vdd 0 da db pl nb vout pd  nyash_amp
cload    vout     0        2p
lbreak   vout     fb       1g
cinject  fb       inj      1
vinject  inj      0        dc 0 ac 1

.options num_threads=1

.control
save v(vout) v(inj)
op
ac dec 40 10 2g
let loop = -v(vout)/v(inj)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_re = re(loop)

* A failed measure keeps the value set here, which fails the checks below
let dc_gain_db = -1
let dc_real = -1
let ugf_hz = -1
let deg_at_ugf = 1
meas ac dc_gain_db find loop_db at=10
meas ac dc_real find loop_re at=10
meas ac ugf_hz when loop_db=0 fall=1
meas ac deg_at_ugf find loop_deg when loop_db=0 fall=1

if dc_real <= 0 or dc_gain_db <= 0
  echo "error: no DC loop gain of the negative-feedback sign, no margin printed"
else
  if ugf_hz <= 0 or deg_at_ugf >= 0
    echo "error: no crossing of 0 dB with a phase lag, no margin printed"
  else
    let pm_deg = 180 + deg_at_ugf
    let ugf_mhz = ugf_hz/1e6
    print pm_deg ugf_mhz dc_gain_db
  end
end
.endc

.end
