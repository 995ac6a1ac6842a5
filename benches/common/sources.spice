* ----------------------------------------------------------------------------
* sources.spice : bench supply, references, bias, trim pins, loads
* ----------------------------------------------------------------------------

* The deck that includes this file sets trim_code, and supply_start: 0 for
* transient benches, which ramp the supply, or vdd for operating-point ones.
.param t_ramp    = 200n
.param b5 = {floor(trim_code/32)}
.param b4 = {floor(trim_code/16) - 2*floor(trim_code/32)}
.param b3 = {floor(trim_code/8)  - 2*floor(trim_code/16)}
.param b2 = {floor(trim_code/4)  - 2*floor(trim_code/8)}
.param b1 = {floor(trim_code/2)  - 2*floor(trim_code/4)}
.param b0 = {trim_code           - 2*floor(trim_code/2)}

* supply ramp
vsupply  vdd_s    0        pwl 0 {supply_start} {t_ramp} {vdd}
rsupply  vdd_s    vdd      0.1

* references
vref_s   vref_s   0        0.45
rref     vref_s   vref     100
vtlo_s   tlo_s    0        0.43
rtlo     tlo_s    trim_lo  100
vthi_s   thi_s    0        0.47
rthi     thi_s    trim_hi  100

* bias current, drawn out of the pin
ibias    ibias_m  0        10u
ribias   ibias_m  0        10meg
vibias   ibias    ibias_m  0

* static trim code, ramped with the supply
vb5      b5_s     0        pwl 0 {supply_start*b5} {t_ramp} {vdd*b5}
vb4      b4_s     0        pwl 0 {supply_start*b4} {t_ramp} {vdd*b4}
vb3      b3_s     0        pwl 0 {supply_start*b3} {t_ramp} {vdd*b3}
vb2      b2_s     0        pwl 0 {supply_start*b2} {t_ramp} {vdd*b2}
vb1      b1_s     0        pwl 0 {supply_start*b1} {t_ramp} {vdd*b1}
vb0      b0_s     0        pwl 0 {supply_start*b0} {t_ramp} {vdd*b0}
rb5      b5_s     trim5    1k
rb4      b4_s     trim4    1k
rb3      b3_s     trim3    1k
rb2      b2_s     trim2    1k
rb1      b1_s     trim1    1k
rb0      b0_s     trim0    1k

* power-down, low for the whole run unless a deck sets pd_rise and pd_fall
* after including this file (the last .param wins)
.param pd_rise   = 1
.param pd_fall   = 2
vpd_s    pd_s     0        pwl 0 0 {pd_rise} 0 {pd_rise+200p} {vdd} {pd_fall} {vdd} {pd_fall+200p} 0
rpd      pd_s     pd       1k

* loads
cload    vout     0        2p
chold    hold     0        20f

* macro
xdut vdd 0 vin vref trim_lo trim_hi ibias clk trim5 trim4 trim3 trim2 trim1 trim0 vout hold pd nyash_th
