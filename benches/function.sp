* Nyash function bench: held samples over the input range
* ----------------------------------------------------------------------------
* function.sp : held error, headroom and switch-driver timing
* ----------------------------------------------------------------------------

.param trim_code    = 32
.param supply_start = 0
.include spice/nyash_th.spice
.include benches/common/sources.spice

* ---------------------------------------------------------------- stimulus
* CLK high tracks; the bias settles before the first track at t_clk
.param t_clk = 600n
vclk_s   clk_s    0        pulse(0 {vdd} {t_clk} 200p 200p 49.8n 100n)
rclk     clk_s    clk      100

* staircase from 0.25 to 0.65 V in 8 steps, moved 5 ns before each track,
* then back to mid-scale for a ninth track phase
vin_s    vin_s    0        pwl(0 0.25
+ {t_clk+95n}  0.25     {t_clk+97n}  0.3071   {t_clk+195n} 0.3071   {t_clk+197n} 0.3643
+ {t_clk+295n} 0.3643   {t_clk+297n} 0.4214   {t_clk+395n} 0.4214   {t_clk+397n} 0.4786
+ {t_clk+495n} 0.4786   {t_clk+497n} 0.5357   {t_clk+595n} 0.5357   {t_clk+597n} 0.5929
+ {t_clk+695n} 0.5929   {t_clk+697n} 0.65     {t_clk+795n} 0.65     {t_clk+797n} 0.45)
rin      vin_s    vin      100

.tran 0.5n 1.45u
.options method=gear reltol=1e-4 num_threads=1 klu

.control
save v(clk) v(vin) v(vout) v(hold) v(vdd) v(xdut.trk) v(xdut.trk_b) v(xdut.da) v(xdut.db)
+ v(xdut.xcore.t1a) v(xdut.xcore.t1b) v(xdut.xcore.t2a) v(xdut.xcore.t2b)
+ v(xdut.xamp.sa) v(xdut.xamp.sb) v(xdut.pl) v(xdut.xbias.sn3)
run

* ---------------------------------------------------------------- held error
meas tran vdd_run find v(vdd) at=550n
let half = vdd_run/2
let worst = 0
let k = 1
while k <= 8
  meas tran t_edge when v(clk)=$&half fall=$&k
  let t_read = t_edge + 40n
  meas tran v_in find v(vin) at=$&t_edge
  meas tran v_out find v(vout) at=$&t_read
  let err = abs(v_out - v_in)
  if err > worst
    let worst = err
  end
  let k = k + 1
end
let held_error_mv = worst*1e3
print held_error_mv

* DB - DA at mid-scale, late in the ninth track phase
meas tran t_mid_track when v(clk)=$&half rise=9
let t_mid_read = t_mid_track + 45n
meas tran da_mid find v(xdut.da) at=$&t_mid_read
meas tran db_mid find v(xdut.db) at=$&t_mid_read
let db_da_mv = (db_mid - da_mid)*1e3
print db_da_mv

* ---------------------------------------------------------------- headroom
* First sample holds 0.25 V, last sample holds 0.65 V. Each tail prints its
* source-drain voltage; a pair device stays saturated while its drain is
* less than one threshold above its gate; DB must sit at DA.
meas tran t_low when v(clk)=$&half fall=1
meas tran t_high when v(clk)=$&half fall=8
let t_low_read = t_low + 40n
let t_high_read = t_high + 40n
foreach tail t1a t1b t2a t2b
  meas tran tail_low find v(xdut.xcore.$tail) at=$&t_low_read
  meas tran tail_high find v(xdut.xcore.$tail) at=$&t_high_read
  let tail_vsd_low_$tail = (vdd_run - tail_low)*1e3
  let tail_vsd_high_$tail = (vdd_run - tail_high)*1e3
end
let tail_vsd_low_mv = min(min(tail_vsd_low_t1a, tail_vsd_low_t1b), min(tail_vsd_low_t2a, tail_vsd_low_t2b))
let tail_vsd_high_mv = min(min(tail_vsd_high_t1a, tail_vsd_high_t1b), min(tail_vsd_high_t2a, tail_vsd_high_t2b))
print tail_vsd_low_t1a tail_vsd_low_t1b tail_vsd_low_t2a tail_vsd_low_t2b
print tail_vsd_high_t1a tail_vsd_high_t1b tail_vsd_high_t2a tail_vsd_high_t2b
print tail_vsd_low_mv tail_vsd_high_mv
meas tran da_low find v(xdut.da) at=$&t_low_read
meas tran db_low find v(xdut.db) at=$&t_low_read
meas tran da_high find v(xdut.da) at=$&t_high_read
meas tran db_high find v(xdut.db) at=$&t_high_read
let db_da_low_mv = (db_low - da_low)*1e3
let db_da_high_mv = (db_high - da_high)*1e3
let drain_over_gate_low_mv = (max(da_low, db_low) - 0.25)*1e3
let drain_over_gate_high_mv = (max(da_high, db_high) - 0.65)*1e3
print db_da_low_mv db_da_high_mv drain_over_gate_low_mv drain_over_gate_high_mv

* ---------------------------------------------------------------- bleeder and PL headroom
* Each bleeder unit needs its drain about 0.13 V (hot) above its resistor,
* and the PL reference unit MN3 the same above its own.
meas tran sa_low find v(xdut.xamp.sa) at=$&t_low_read
meas tran sb_low find v(xdut.xamp.sb) at=$&t_low_read
meas tran sa_high find v(xdut.xamp.sa) at=$&t_high_read
meas tran sb_high find v(xdut.xamp.sb) at=$&t_high_read
meas tran pl_low find v(xdut.pl) at=$&t_low_read
meas tran sn3_low find v(xdut.xbias.sn3) at=$&t_low_read
let bleeder_vds_low_mv = min(da_low - sa_low, db_low - sb_low)*1e3
let bleeder_vds_high_mv = min(da_high - sa_high, db_high - sb_high)*1e3
let pl_unit_vds_mv = (pl_low - sn3_low)*1e3
print bleeder_vds_low_mv bleeder_vds_high_mv pl_unit_vds_mv

* ---------------------------------------------------------------- driver timing
* second sample: TRK fall, TRK_B rise and HOLD rise follow the CLK fall,
* HOLD fall and TRK rise follow the next CLK rise
meas tran t_clk_fall when v(clk)=$&half fall=2
meas tran t_clk_rise when v(clk)=$&half rise=3
let t_after_fall = t_clk_fall - 2n
let t_after_rise = t_clk_rise - 2n
let v90 = vdd_run*0.9
let v10 = vdd_run*0.1
meas tran t_trk90 when v(xdut.trk)=$&v90 fall=1 td=$&t_after_fall
meas tran t_trk10 when v(xdut.trk)=$&v10 fall=1 td=$&t_after_fall
meas tran t_trk_fall when v(xdut.trk)=$&half fall=1 td=$&t_after_fall
meas tran t_trkb_rise when v(xdut.trk_b)=$&half rise=1 td=$&t_after_fall
meas tran t_hold_rise when v(hold)=$&half rise=1 td=$&t_after_fall
meas tran t_hold_fall when v(hold)=$&half fall=1 td=$&t_after_rise
meas tran t_trk_rise when v(xdut.trk)=$&half rise=1 td=$&t_after_rise
let trk_fall_ps = (t_trk10 - t_trk90)*1e12
let trk_cross_ps = abs(t_trkb_rise - t_trk_fall)*1e12
let gap_fall_ns = (t_hold_rise - t_trk_fall)*1e9
let gap_rise_ns = (t_trk_rise - t_hold_fall)*1e9
print trk_fall_ps trk_cross_ps gap_fall_ns gap_rise_ns
.endc

.end
