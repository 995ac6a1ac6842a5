* run at tt, 1.8 V, 27 C
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.temp 27
.include cells.spice
.subckt nyash_th VDD VSS VIN VREF TRIM_LO TRIM_HI IBIAS CLK  TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VOUT HOLD
xcore   VDD VSS VIN VREF VTRIM VOUT TRK TRK_B PB DA DB          nyash_core
xamp    VDD VSS DA DB PL NB VOUT                                nyash_amp
xbias   VDD VSS IBIAS PB PL NB                                  nyash_bias
xdriver VDD VSS CLK TRK TRK_B HOLD                              nyash_driver
xtrim   VDD VSS TRIM_LO TRIM_HI TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTRIM        nyash_trimdac
.ends nyash_th
xdut vdd 0 vin vref trim_lo trim_hi ibias clk trim5 trim4 trim3 trim2 trim1 trim0 vout hold nyash_th
vpin_s   pin_s    0        0.45
rpin1    pin_s    xdut.xcore.h1  100meg
.options num_threads=1 sparse
.control
noise v(vout) vin_s dec 20 100k 10g 1
setplot noise2
print all > noise_split.txt
.endc
.end
