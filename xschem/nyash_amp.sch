v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nyash_amp.sch : mirror load, degenerated bleeders, second stage and Miller compensation} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -140 0 0 {name=p3 lab=DA}
C {ipin.sym} -600 -110 0 0 {name=p4 lab=DB}
C {ipin.sym} -600 -80 0 0 {name=p5 lab=PL}
C {ipin.sym} -600 -50 0 0 {name=p6 lab=NB}
C {opin.sym} -600 -20 0 0 {name=p7 lab=VOUT}
C {ipin.sym} -600 10 0 0 {name=p8 lab=PD}
T {mirror} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MM1 L=1 W=140 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {diode: 60 to 75 uA after the bleeders at 0.5 uA/um; the low density keeps DA lower, away from the pairs' triode edge at VIN 0.25 V, and the area lowers the mismatch current} 40 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MM2 L=1 W=140 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=DB}
C {lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=DA}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {copy of MM1} 340 35 0 0 0.15 0.15 {}
T {bleeders} 0 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MBA L=1 W=280 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l9 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 250 0 0 {name=l10 sig_type=std_logic lab=SA}
C {lab_pin.sym} -20 220 0 0 {name=l11 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 220 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {seven 40/1 units, 350 of the 410 uA on DA; 0.13 V saturation hot, 0.09 V spare at DA 0.48 V} 40 255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=MBB L=1 W=280 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 190 0 0 {name=l13 sig_type=std_logic lab=DB}
C {lab_pin.sym} 320 250 0 0 {name=l14 sig_type=std_logic lab=SB}
C {lab_pin.sym} 280 220 0 0 {name=l15 sig_type=std_logic lab=NB}
C {lab_pin.sym} 320 220 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {copy of MBA} 340 255 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 220 0 0 {name=RBA W=2.85 L=38 model=res_high_po spiceprefix=X mult=7}
C {lab_pin.sym} 600 190 0 0 {name=l17 sig_type=std_logic lab=SA}
C {lab_pin.sym} 600 250 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 220 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {seven 4.4 kohm units: 0.22 V sets the current, so the noise is that of 630 ohm; 2.85 um wide to halve their mismatch} 640 255 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 220 0 0 {name=RBB W=2.85 L=38 model=res_high_po spiceprefix=X mult=7}
C {lab_pin.sym} 900 190 0 0 {name=l20 sig_type=std_logic lab=SB}
C {lab_pin.sym} 900 250 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 220 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {copy of RBA} 940 255 0 0 0.15 0.15 {}
T {second stage} 0 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 450 0 0 {name=MO L=1 W=1150 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l23 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 480 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 450 0 0 {name=l25 sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 450 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {600 uA at the mirror density, so DB sits at DA} 40 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 450 0 0 {name=ML L=1 W=270 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 480 0 0 {name=l28 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 280 450 0 0 {name=l29 sig_type=std_logic lab=PL}
C {lab_pin.sym} 320 450 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {about 600 uA: 5.4 copies of MDL plus 11 % from its larger drain voltage, so DB sits at DA} 340 485 0 0 0.15 0.15 {}
T {compensation} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=RZ W=1.41 L=0.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 0 {name=l31 sig_type=std_logic lab=DB}
C {lab_pin.sym} 0 730 0 0 {name=l32 sig_type=std_logic lab=CZ}
C {lab_pin.sym} -20 700 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {about 0.49 kohm: the zero near 140 MHz gives back the phase that the wider mirror and MO take} 40 735 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=CC model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=l34 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 300 730 0 0 {name=l35 sig_type=std_logic lab=VOUT}
T {CC: 2.9 pF, 33 to 47 MHz loop bandwidth over the corners} 340 735 0 0 0.15 0.15 {}
T {power-down} 600 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MPDO L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l42 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 620 730 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 700 0 0 {name=l44 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 700 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {VOUT to VSS in power-down; holds it under 8 mV against ML's leakage, 2 uA at fs_hot; about 1 fF on VOUT} 640 735 0 0 0.15 0.15 {}
