* Nyash bias cell bench: bias lines recovering from power-down into their loads
* ----------------------------------------------------------------------------
* bias_block.sp : bias line recovery after power-down
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- timing
.param t_ramp = 200n
.param t_wake = 1.5u
.param t_end  = 4u

* ---------------------------------------------------------------- supply and references
vsup     vsup     0        pwl(0 0 {t_ramp} {vdd})
rsup     vsup     vdd      0.1
vref_s   vref_s   0        0.45
rref     vref_s   vref     100

ibias    ibias_m  0        10u
ribias   ibias_m  0        10meg
vibias   ibias    ibias_m  0

* PD high through the supply ramp, falling at t_wake
vpd_s    pd_s     0        pwl(0 0 {t_ramp} {vdd} {t_wake} {vdd} {t_wake+200p} 0)
rpd      pd_s     pd       1k

xdut     vdd 0 ibias pb pl nb vref pd  nyash_bias

* ---------------------------------------------------------------- next stages
* PB drives the four tails of the core, NB the amplifier's two bleeders with
* their degeneration, PL the output current source; drains sit at their
* operating levels.
vtail_s  tail_s   0        1.3
rtail    tail_s   tail     100
xt1      tail pb vdd vdd  sky130_fd_pr__pfet_01v8      L=1  W=400  nf=40
+ ad='int((40+1)/2) * 400/40 * 0.29'  as='int((40+2)/2) * 400/40 * 0.29'
+ pd='2*int((40+1)/2) * (400/40 + 0.29)'  ps='2*int((40+2)/2) * (400/40 + 0.29)'
+ nrd='0.29 / 400'  nrs='0.29 / 400'  sa=0  sb=0  sd=0  mult=1  m=1
xt2      tail pb vdd vdd  sky130_fd_pr__pfet_01v8      L=1  W=400  nf=40
+ ad='int((40+1)/2) * 400/40 * 0.29'  as='int((40+2)/2) * 400/40 * 0.29'
+ pd='2*int((40+1)/2) * (400/40 + 0.29)'  ps='2*int((40+2)/2) * (400/40 + 0.29)'
+ nrd='0.29 / 400'  nrs='0.29 / 400'  sa=0  sb=0  sd=0  mult=1  m=1
xt3      tail pb vdd vdd  sky130_fd_pr__pfet_01v8      L=1  W=400  nf=40
+ ad='int((40+1)/2) * 400/40 * 0.29'  as='int((40+2)/2) * 400/40 * 0.29'
+ pd='2*int((40+1)/2) * (400/40 + 0.29)'  ps='2*int((40+2)/2) * (400/40 + 0.29)'
+ nrd='0.29 / 400'  nrs='0.29 / 400'  sa=0  sb=0  sd=0  mult=1  m=1
xt4      tail pb vdd vdd  sky130_fd_pr__pfet_01v8      L=1  W=400  nf=40
+ ad='int((40+1)/2) * 400/40 * 0.29'  as='int((40+2)/2) * 400/40 * 0.29'
+ pd='2*int((40+1)/2) * (400/40 + 0.29)'  ps='2*int((40+2)/2) * (400/40 + 0.29)'
+ nrd='0.29 / 400'  nrs='0.29 / 400'  sa=0  sb=0  sd=0  mult=1  m=1

vmid_s   mid_s    0        0.55
rmid     mid_s    mid      100
xba      mid nb sa 0  sky130_fd_pr__nfet_01v8  L=1  W=280  nf=14
+ ad='int((14+1)/2) * 280/14 * 0.29'  as='int((14+2)/2) * 280/14 * 0.29'
+ pd='2*int((14+1)/2) * (280/14 + 0.29)'  ps='2*int((14+2)/2) * (280/14 + 0.29)'
+ nrd='0.29 / 280'  nrs='0.29 / 280'  sa=0  sb=0  sd=0  mult=1  m=1
xbb      mid nb sb 0  sky130_fd_pr__nfet_01v8  L=1  W=280  nf=14
+ ad='int((14+1)/2) * 280/14 * 0.29'  as='int((14+2)/2) * 280/14 * 0.29'
+ pd='2*int((14+1)/2) * (280/14 + 0.29)'  ps='2*int((14+2)/2) * (280/14 + 0.29)'
+ nrd='0.29 / 280'  nrs='0.29 / 280'  sa=0  sb=0  sd=0  mult=1  m=1
xrba     0 sa 0  sky130_fd_pr__res_high_po  W=2.85  L=38  mult=7  m=7
xrbb     0 sb 0  sky130_fd_pr__res_high_po  W=2.85  L=38  mult=7  m=7

vout_s   out_s    0        0.45
rout     out_s    out      100
xml      out pl vdd vdd  sky130_fd_pr__pfet_01v8_lvt  L=1  W=270  nf=30
+ ad='int((30+1)/2) * 270/30 * 0.29'  as='int((30+2)/2) * 270/30 * 0.29'
+ pd='2*int((30+1)/2) * (270/30 + 0.29)'  ps='2*int((30+2)/2) * (270/30 + 0.29)'
+ nrd='0.29 / 270'  nrs='0.29 / 270'  sa=0  sb=0  sd=0  mult=1  m=1

* ---------------------------------------------------------------- analysis
.tran 1n {t_end}
.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8 num_threads=1 klu

.control
save v(pb) v(nb) v(pl) v(pd)
run

* ---------------------------------------------------------------- settled levels
* The last 100 ns stand for the settled value of each line.
meas tran pb_final avg v(pb) from=3.9u to=4u
meas tran nb_final avg v(nb) from=3.9u to=4u
meas tran pl_final avg v(pl) from=3.9u to=4u
meas tran pb_asleep find v(pb) at=1.4u
meas tran nb_asleep find v(nb) at=1.4u
meas tran pl_asleep find v(pl) at=1.4u

* A line that never left its settled level would give no crossing and fail
* here, so the power-down state is checked first.
let asleep = (abs(pb_asleep - pb_final) gt 0.2) & (abs(nb_asleep - nb_final) gt 0.2) & (abs(pl_asleep - pl_final) gt 0.2)

* ---------------------------------------------------------------- recovery
* Time from the PD fall to the last exit from a 1 mV band about each line's
* settled level.
let pb_error = abs(v(pb) - pb_final)
let nb_error = abs(v(nb) - nb_final)
let pl_error = abs(v(pl) - pl_final)
meas tran pb_settled when pb_error=1m cross=last
meas tran nb_settled when nb_error=1m cross=last
meas tran pl_settled when pl_error=1m cross=last

let pb_wake_ns = (pb_settled - 1.5u)*1e9
let nb_wake_ns = (nb_settled - 1.5u)*1e9
let pl_wake_ns = (pl_settled - 1.5u)*1e9
let bias_wake_ns = max(max(pb_wake_ns, nb_wake_ns), pl_wake_ns)
let pb_v = pb_final
let nb_v = nb_final
let pl_v = pl_final
print pb_v nb_v pl_v
if asleep
  print pb_wake_ns nb_wake_ns pl_wake_ns bias_wake_ns
else
  echo "error: a bias line did not leave its level in power-down"
end
.endc

.end
