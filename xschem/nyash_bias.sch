v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nyash_bias.sch : bench current mirrored into PB, PL and NB} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -140 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -600 -110 0 0 {name=p4 lab=PB}
C {opin.sym} -600 -80 0 0 {name=p5 lab=PL}
C {opin.sym} -600 -50 0 0 {name=p6 lab=NB}
T {reference} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MR L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {takes the 10 uA bench current} 40 35 0 0 0.15 0.15 {}
T {tail bias} 0 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MC1 L=1 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l5 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 190 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 220 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {50 uA copy} 40 255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=MN1 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 190 0 0 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} 320 250 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 220 0 0 {name=l11 sig_type=std_logic lab=N1}
C {lab_pin.sym} 320 220 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {turns the copy around} 340 255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MN2 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} 620 250 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 220 0 0 {name=l15 sig_type=std_logic lab=N1}
C {lab_pin.sym} 620 220 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {copy of MN1} 640 255 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=MD L=1 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 250 0 0 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 190 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 220 0 0 {name=l19 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 220 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {PB diode: 50 uA, tail density; small gates on N1 so PB settles fast} 940 255 0 0 0.15 0.15 {}
T {bleeder and output-stage bias} 0 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MC2 L=1 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 480 0 0 {name=l21 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 420 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 450 0 0 {name=l23 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 450 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {50 uA copy} 40 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MNB L=8 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=l25 sig_type=std_logic lab=NB}
C {lab_pin.sym} 320 480 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 450 0 0 {name=l27 sig_type=std_logic lab=NB}
C {lab_pin.sym} 320 450 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {NB diode: bleeder length and density} 340 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MN3 L=8 W=26 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l29 sig_type=std_logic lab=PL}
C {lab_pin.sym} 620 480 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 450 0 0 {name=l31 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 450 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {40 uA into PL} 640 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=MDL L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 480 0 0 {name=l33 sig_type=std_logic lab=PL}
C {lab_pin.sym} 920 420 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 450 0 0 {name=l35 sig_type=std_logic lab=PL}
C {lab_pin.sym} 920 450 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {PL diode: 2 uA/um, the output source density} 940 485 0 0 0.15 0.15 {}
