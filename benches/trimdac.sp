Nyash trim DAC transfer and kick bench
* ----------------------------------------------------------------------------
* trimdac.sp : trim DAC transfer, kick recovery and reference current
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- parameters
.param code    = 32
.param bit5    = {floor(code/32) - 2*floor(code/64)}
.param bit4    = {floor(code/16) - 2*floor(code/32)}
.param bit3    = {floor(code/8)  - 2*floor(code/16)}
.param bit2    = {floor(code/4)  - 2*floor(code/8)}
.param bit1    = {floor(code/2)  - 2*floor(code/4)}
.param bit0    = {code           - 2*floor(code/2)}
.param vref_lo = 0.43
.param vref_hi = 0.47
.param tramp   = 50n
.param tkick   = 250n
.param tback   = 400n

* ---------------------------------------------------------------- supply and references
vsupply  supply     0  pwl 0 0 {tramp} {vdd}
rsupply  supply     vdd  0.1
vlo      ref_lo     0  pwl 0 0 {tramp} {vref_lo}
rlo      ref_lo     trim_lo  100
vhi      ref_hi     0  pwl 0 0 {tramp} {vref_hi}
rhi      ref_hi     trim_hi  100

* ---------------------------------------------------------------- code bits
vbit5    drive5     0  pwl 0 0 {tramp} {vdd*bit5}
vbit4    drive4     0  pwl 0 0 {tramp} {vdd*bit4}
vbit3    drive3     0  pwl 0 0 {tramp} {vdd*bit3}
vbit2    drive2     0  pwl 0 0 {tramp} {vdd*bit2}
vbit1    drive1     0  pwl 0 0 {tramp} {vdd*bit1}
vbit0    drive0     0  pwl 0 0 {tramp} {vdd*bit0}
rbit5    drive5     trim5  1k
rbit4    drive4     trim4  1k
rbit3    drive3     trim3  1k
rbit2    drive2     trim2  1k
rbit1    drive1     trim1  1k
rbit0    drive0     trim0  1k

* ---------------------------------------------------------------- device under test
xdut vdd 0 trim_lo trim_hi trim5 trim4 trim3 trim2 trim1 trim0 vtrim nyash_trimdac

* ---------------------------------------------------------------- amplifier input device
* The source steps by 0.2 V and back, which kicks VTRIM through the gate.
xload    load_drain vtrim load_source vdd sky130_fd_pr__pfet_01v8_lvt
+        L=1.7 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
+        nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 mult=1
vdrain   ref_drain  0  pwl 0 0 {tramp} 0.45
rdrain   ref_drain  load_drain  100
vsource  ref_source 0  pwl 0 0 {tramp} 1.0 {tkick} 1.0 {tkick+1n} 1.2
+                         {tback} 1.2 {tback+1n} 1.0
rsource  ref_source load_source  100

* ---------------------------------------------------------------- analysis
* Tight tolerances, because 0.1 LSB is 62 uV on a 0.45 V node.
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 num_threads=1 klu

.control
* ---------------------------------------------------------------- transfer, every code
* Every run is destroyed after use, so values cross runs as text and the
* running maxima stay in the constants plot. The ideal is taken from the pin
* voltages, because the 100 ohm references pull both pins about 0.8 mV inward.
let inl    = 0
let leak   = 0
let code   = 0
while code < 64
  alterparam code = $&code
  reset
  if code = 0
    set tap = trim_lo
  else
    set tap = xdut.tap$&code
  end
  save v(vtrim) v(trim_lo) v(trim_hi) v($tap)
  * Only the settled end of each run is read, so the step ceiling is 2 ns.
  tran 0.1n 200n 0 2n uic

  * error against the ideal, drop across the selected path
  let last   = length(time) - 1
  let vout   = v(vtrim)[last]
  let low    = v(trim_lo)[last]
  let lsb    = (v(trim_hi)[last] - low) / 64
  let error  = abs(vout - low - code*lsb) / lsb
  let drop   = abs(vout - v($tap)[last]) * 1e3
  let offset = (vout - 0.45) * 1e3
  set error_text  = "$&error"
  set drop_text   = "$&drop"
  set offset_text = "$&offset"
  destroy all

  * running figures
  if $error_text > inl
    let inl = $error_text
  end
  if $drop_text > leak
    let leak = $drop_text
  end
  if code = 0
    let vtrim_code0_mv = $offset_text
  end
  if code = 63
    let vtrim_code63_mv = $offset_text
  end
  let code = code + 1
end

* ---------------------------------------------------------------- kick at mid-scale
alterparam code = 32
reset
save v(vtrim) i(vlo) i(vhi)
tran 0.1n 480n 0 0.2n uic

* meas keeps only seven digits, so it reads the offset from 0.45 V in mV.
let offset = (v(vtrim) - 0.45) * 1e3
meas tran rest_mv    find offset at=245n
meas tran up10_mv    find offset at=260n
meas tran up30_mv    find offset at=280n
meas tran up40_mv    find offset at=290n
meas tran down40_mv  find offset at=440n
meas tran peak_mv    max  offset from=250n to=260n
meas tran ilo        find i(vlo) at=245n
meas tran ihi        find i(vhi) at=245n

* ---------------------------------------------------------------- figures
let vtrim_code32_mv  = rest_mv
let inl_lsb          = inl
let leak_mv          = leak
let tau_ns           = 20 / ln((up10_mv - rest_mv) / (up30_mv - rest_mv))
let kick_peak_mv     = peak_mv - rest_mv
let kick_mv          = max(abs(up40_mv - rest_mv), abs(down40_mv - rest_mv))
let iref_ua          = max(abs(ilo), abs(ihi)) * 1e6
echo "vtrim_code0_mv = $&vtrim_code0_mv"
echo "vtrim_code32_mv = $&vtrim_code32_mv"
echo "vtrim_code63_mv = $&vtrim_code63_mv"
echo "inl_lsb = $&inl_lsb"
echo "leak_mv = $&leak_mv"
echo "tau_ns = $&tau_ns"
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_mv = $&kick_mv"
echo "iref_ua = $&iref_ua"
.endc
.end
