v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nyash_bias.sch : bench current mirrored into PB} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -140 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -600 -110 0 0 {name=p4 lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MR L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {takes the 10 uA bench current} 40 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MC L=1 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l9 sig_type=std_logic lab=NB}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {25 uA copy} 340 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN1 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {turns the copy around} 640 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} 880 0 0 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} 920 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {copy of MN1} 940 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MD L=1 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l21 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {PB diode: 25 uA, same density as the tails} 1240 35 0 0 0.15 0.15 {}
