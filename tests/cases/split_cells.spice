* split_cells.spice : a few cells in the shape of the sign-off netlist
.subckt nyash_core VDD VSS VIN VREF VTRIM VOUT TRK TRK_B PB DA DB
XM0 VDD PB t2a VDD sky130_fd_pr__pfet_01v8 ad=63.8 pd=452.76 as=58 ps=411.6 w=400 l=1 nf=40
XM5 DB VTRIM t2b VDD sky130_fd_pr__pfet_01v8_lvt ad=23.2 pd=164.64 as=29
+ ps=205.8 w=160 l=1 nf=16
XM13 h1 TRK_B VIN VDD sky130_fd_pr__pfet_01v8 ad=3.3 pd=20.66 as=6.2 ps=41.24 w=20 l=0.15 nf=2
X103 t2a t2b VSS sky130_fd_pr__res_high_po_1p41 l=3
XM18 h1 VSS sky130_fd_pr__cap_mim_m3_1 l=13.5 w=13.5 m=4
.ends nyash_core

.subckt nyash_amp VDD VSS DA DB PL NB VOUT
XMM1 DA DA VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=70 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XMBA DA NB SA VSS sky130_fd_pr__nfet_01v8 l=1 w=280 nf=14 mult=1 m=1
XRBA VSS SA VSS sky130_fd_pr__res_high_po w=1.41 l=17.9 mult=7 m=7
XMO VOUT DB VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=650 nf=65 mult=1 m=1
CW1 VOUT VSS 20f m=1
.ends nyash_amp
