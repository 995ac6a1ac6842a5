* The cells of bench hold_noise
* nyash_core
.subckt nyash_core VDD VSS VIN VREF VTRIM VOUT TRK TRK_B PB DA DB
XM1 t1a h2 DA VDD sky130_fd_pr__pfet_01v8_lvt ad=29 pd=205.8 as=23.2 ps=164.64 w=160 l=1.7 nf=16
X40 t1a t1b VSS sky130_fd_pr__res_high_po_1p41 l=7.4
Cw0 DA DB 2.8e-15
.ends nyash_core

* nyash_amp, ports renamed so that the drain is judged at the top level
.subckt nyash_amp VDD VSS INA INB PL NB OUT
XMM1 INA INA VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=100 nf=10 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
XMBB INB NB VSS VSS sky130_fd_pr__nfet_01v8 l=8 w=192 nf=12 m=1
XMO OUT INB VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=650 nf=65 m=1
XMC da NB INA VSS sky130_fd_pr__nfet_01v8 l=1 w=10 nf=1 m=1
XRZ CZ INB VSS sky130_fd_pr__res_high_po w=1.41 l=3.5 mult=1 m=1
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1 m=1
.ends nyash_amp

* nyash_bias
.subckt nyash_bias VDD VSS IBIAS PB PL NB
XMN1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=10 nf=1 m=1
XMD PB PB VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=100 nf=10 m=1
.ends nyash_bias

* nyash_driver
.subckt nyash_driver VDD VSS CLK TRK TRK_B HOLD
XMP1 clk_b CLK VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 m=1
.ends nyash_driver

* nyash_trimdac
.subckt nyash_trimdac VDD VSS TRIM_LO TRIM_HI TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VTRIM
XR0 TRIM_LO tap1 VSS sky130_fd_pr__res_high_po w=5.73 l=1.3 mult=2 m=2
.ends nyash_trimdac
