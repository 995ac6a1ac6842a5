* Nyash loop-gain bench: loop broken at the pair 2 feedback gate
* ----------------------------------------------------------------------------
* pm.sp : amplifier phase margin in track and in hold
* ----------------------------------------------------------------------------

.param trim_code    = 32
.param supply_start = {vdd}
.include benches/common/sources.spice

* ---------------------------------------------------------------- loop break
* The macro is assembled here from its blocks as in nyash_th, except that
* the feedback input of pair 2 (core pin VOUT) is fed from FB. A 1 GH choke
* closes the loop at DC only, and the test signal enters FB through 1 F.
.subckt nyash_th VDD VSS VIN VREF TRIM_LO TRIM_HI IBIAS CLK
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VOUT HOLD PD
xcore   VDD VSS VIN VREF VTRIM FB TRK TRK_B PB DA DB              nyash_core
xamp    VDD VSS DA DB PL NB VOUT PD                             nyash_amp
xbias   VDD VSS IBIAS PB PL NB VREF PD                          nyash_bias
xdriver VDD VSS CLK TRK TRK_B HOLD PD                           nyash_driver
xtrim   VDD VSS TRIM_LO TRIM_HI TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTRIM
+       nyash_trimdac
lbreak  VOUT FB 1g
cinject FB INJ 1
vinject INJ VSS dc 0 ac 1
.ends nyash_th

* ---------------------------------------------------------------- stimulus
* CLK is static here: high for track, low for hold
vclk_s   clk_s    0        {vdd}
rclk     clk_s    clk      100
vin_s    vin_s    0        0.45
rin      vin_s    vin      100

.options num_threads=1

.control
save all

* ---------------------------------------------------------------- loop gain over the input range
* Track mode at both ends of the input range. Each value is kept as text,
* because it must outlive the plot that holds it.
foreach level 0.25 0.65
  alter vin_s dc=$level
  op
  ac dec 40 10 2g
  let loop = -v(vout)/v(xdut.inj)
  let loop_db = db(loop)
  let loop_re = re(loop)
  meas ac gain_db find loop_db at=10
  meas ac gain_real find loop_re at=10
  if gain_real > 0
    set gain_$level = "$&gain_db"
  else
    echo "error: the DC loop gain at VIN $level V has the positive-feedback sign"
  end
end
alter vin_s dc=0.45

* ---------------------------------------------------------------- margins at mid-scale
setplot const
let mode = 0
while mode < 2
  if mode = 1
    alter vclk_s dc=0
  end
  op
  ac dec 40 10 2g
  let loop = -v(vout)/v(xdut.inj)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let loop_re = re(loop)
  meas ac dc_gain_db find loop_db at=10
  meas ac dc_real find loop_re at=10
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac deg_at_ugf find loop_deg when loop_db=0 fall=1
  let margin = 180 + deg_at_ugf
  if dc_real > 0
    if mode = 0
      let track_deg = margin
      let track_ugf_mhz = ugf_hz/1e6
      let track_dc_gain_db = dc_gain_db
      let dc_gain_025_db = $gain_0.25
      let dc_gain_065_db = $gain_0.65
      print track_deg track_ugf_mhz track_dc_gain_db dc_gain_025_db dc_gain_065_db
    else
      let hold_deg = margin
      let hold_ugf_mhz = ugf_hz/1e6
      let hold_dc_gain_db = dc_gain_db
      print hold_deg hold_ugf_mhz hold_dc_gain_db
    end
  else
    echo "error: the DC loop gain has the positive-feedback sign, no margin printed"
  end
  let mode = mode + 1
end
.endc

.end
