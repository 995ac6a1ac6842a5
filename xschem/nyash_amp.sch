v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nyash_amp.sch : mirror load, second stage and Miller compensation} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -140 0 0 {name=p3 lab=DA}
C {ipin.sym} -600 -110 0 0 {name=p4 lab=DB}
C {ipin.sym} -600 -80 0 0 {name=p5 lab=PB}
C {opin.sym} -600 -50 0 0 {name=p6 lab=VOUT}
T {mirror} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MM1 L=1 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {diode: 200 uA, VGS near 0.58 V leaves the input pairs saturated at 0.25 V} 40 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MM2 L=1 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l11 sig_type=std_logic lab=DB}
C {lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=DA}
C {lab_pin.sym} 320 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {copy of MM1} 340 35 0 0 0.15 0.15 {}
T {second stage} 0 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=MO L=1 W=250 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l15 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -20 250 0 0 {name=l16 sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 280 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {500 uA at the mirror current density, so DB sits at DA and the pairs stay symmetric} 40 285 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=ML L=0.5 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 280 0 0 {name=l19 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 280 250 0 0 {name=l20 sig_type=std_logic lab=PB}
C {lab_pin.sym} 320 220 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 250 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {about 500 uA: a rising step must slew 2 pF plus CC at 90 V/us} 340 285 0 0 0.15 0.15 {}
T {compensation} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=RZ W=1 L=1.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l23 sig_type=std_logic lab=DB}
C {lab_pin.sym} 0 530 0 0 {name=l24 sig_type=std_logic lab=CZ}
C {lab_pin.sym} -20 500 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {RZ: 0.8 kohm, above 1/gm of MO, zero in left half plane} 40 535 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=CC model=cap_mim_m3_1 W=27 L=27 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l26 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 300 530 0 0 {name=l27 sig_type=std_logic lab=VOUT}
T {CC: 3 pF, UGF 39 MHz, bottom plate on VOUT} 340 535 0 0 0.15 0.15 {}
T {estimated wire loads, removed when drawn} 0 650 0 0 0.3 0.3 {}
C {capa.sym} 0 750 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} 0 720 0 0 {name=l28 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 0 780 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {VOUT route to pin} 40 785 0 0 0.15 0.15 {}
