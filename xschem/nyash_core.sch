v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nyash_core.sch : matched sampling front end and input pairs} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -140 0 0 {name=p3 lab=VIN}
C {ipin.sym} -600 -110 0 0 {name=p4 lab=VREF}
C {ipin.sym} -600 -80 0 0 {name=p5 lab=VTRIM}
C {ipin.sym} -600 -50 0 0 {name=p6 lab=VOUT}
C {ipin.sym} -600 -20 0 0 {name=p7 lab=TRK}
C {ipin.sym} -600 10 0 0 {name=p8 lab=TRK_B}
C {ipin.sym} -600 40 0 0 {name=p9 lab=PB}
C {opin.sym} -600 70 0 0 {name=p10 lab=DA}
C {opin.sym} -600 100 0 0 {name=p11 lab=DB}
T {sample switches} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=H1}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {S1 n: lvt for overdrive at VIN 0.65 V, 40 um sets Ron spread} 40 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=H1}
C {lab_pin.sym} 320 -30 0 0 {name=l6 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=TRK_B}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {S1 p: cancels TRK edge coupling} 340 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN2 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=H2}
C {lab_pin.sym} 620 30 0 0 {name=l10 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {S2 n: copy of S1} 640 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP2 L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=H2}
C {lab_pin.sym} 920 -30 0 0 {name=l14 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=TRK_B}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {S2 p: copy of S1} 940 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MN3 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=H2}
C {lab_pin.sym} 1220 30 0 0 {name=l18 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=OFF_N}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {S3 n: always-off replica of S1} 1240 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP3 L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=H2}
C {lab_pin.sym} 1520 -30 0 0 {name=l22 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1480 0 0 0 {name=l23 sig_type=std_logic lab=OFF_P}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {S3 p: always-off replica of S1} 1540 35 0 0 0.15 0.15 {}
T {replica gate ties, sized as the driver output stage} 0 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MNT L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l25 sig_type=std_logic lab=OFF_N}
C {lab_pin.sym} 20 280 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 250 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 250 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {copy of the TRK pull-down, so S3 n sees the gate impedance of S1 n} 40 285 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MPT L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 280 0 0 {name=l29 sig_type=std_logic lab=OFF_P}
C {lab_pin.sym} 320 220 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 250 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 250 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {copy of the TRK_B pull-up, so S3 p sees the gate impedance of S1 p} 340 285 0 0 0.15 0.15 {}
T {hold capacitors} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CH1 model=cap_mim_m3_1 W=13.5 L=13.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l33 sig_type=std_logic lab=H1}
C {lab_pin.sym} 0 530 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {CH1: 4 x 0.375 pF, kT/C 89 uV for both at 105 C and -11 %} 40 535 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=CH2 model=cap_mim_m3_1 W=13.5 L=13.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l35 sig_type=std_logic lab=H2}
C {lab_pin.sym} 300 530 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {CH2: equal to CH1} 340 535 0 0 0.15 0.15 {}
T {charge cancelling dummies} 600 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 0 0 {name=MD1 L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l37 sig_type=std_logic lab=H1}
C {lab_pin.sym} 620 530 0 0 {name=l38 sig_type=std_logic lab=H1}
C {lab_pin.sym} 580 500 0 0 {name=l39 sig_type=std_logic lab=TRK_B}
C {lab_pin.sym} 620 500 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {half of S1 n, takes back its channel charge, so H1 and H2 stay at the sampled level} 640 535 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 500 0 0 {name=MD2 L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l41 sig_type=std_logic lab=H2}
C {lab_pin.sym} 920 530 0 0 {name=l42 sig_type=std_logic lab=H2}
C {lab_pin.sym} 880 500 0 0 {name=l43 sig_type=std_logic lab=TRK_B}
C {lab_pin.sym} 920 500 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {copy of MD1} 940 535 0 0 0.15 0.15 {}
T {split tails} 0 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MTA1 L=1 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 780 0 0 {name=l45 sig_type=std_logic lab=T1A}
C {lab_pin.sym} 20 720 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 750 0 0 {name=l47 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 750 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {200 uA, 4 x PB diode, Vdsat 0.11 V at ss_cold} 40 785 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=MTB1 L=1 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 780 0 0 {name=l49 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 320 720 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 750 0 0 {name=l51 sig_type=std_logic lab=PB}
C {lab_pin.sym} 320 750 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {copy of MTA1} 340 785 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=MTA2 L=1 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 780 0 0 {name=l53 sig_type=std_logic lab=T2A}
C {lab_pin.sym} 620 720 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 750 0 0 {name=l55 sig_type=std_logic lab=PB}
C {lab_pin.sym} 620 750 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {copy of MTA1} 640 785 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 750 0 0 {name=MTB2 L=1 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 780 0 0 {name=l57 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 920 720 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 750 0 0 {name=l59 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 750 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {copy of MTA1} 940 785 0 0 0.15 0.15 {}
T {input pairs, one n-well at VDD} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MA1 L=1 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l61 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 970 0 0 {name=l62 sig_type=std_logic lab=T1A}
C {lab_pin.sym} -20 1000 0 0 {name=l63 sig_type=std_logic lab=H2}
C {lab_pin.sym} 20 1000 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {pair 1 A: 160 um2 for offset; L 1 keeps the tail-node pole far above the loop bandwidth} 40 1035 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1000 0 0 {name=MB1 L=1 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l65 sig_type=std_logic lab=DB}
C {lab_pin.sym} 320 970 0 0 {name=l66 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 280 1000 0 0 {name=l67 sig_type=std_logic lab=H1}
C {lab_pin.sym} 320 1000 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {pair 1 B} 340 1035 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=MA2 L=1 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l69 sig_type=std_logic lab=DA}
C {lab_pin.sym} 620 970 0 0 {name=l70 sig_type=std_logic lab=T2A}
C {lab_pin.sym} 580 1000 0 0 {name=l71 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 620 1000 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {pair 2 A: feedback} 640 1035 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1000 0 0 {name=MB2 L=1 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l73 sig_type=std_logic lab=DB}
C {lab_pin.sym} 920 970 0 0 {name=l74 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 880 1000 0 0 {name=l75 sig_type=std_logic lab=VTRIM}
C {lab_pin.sym} 920 1000 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {pair 2 B: trim} 940 1035 0 0 0.15 0.15 {}
T {source degeneration} 0 1150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 1250 0 0 {name=RD1 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1220 0 0 {name=l77 sig_type=std_logic lab=T1A}
C {lab_pin.sym} 0 1280 0 0 {name=l78 sig_type=std_logic lab=T1B}
C {lab_pin.sym} -20 1250 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {about 1 kohm: the tails and loads refer less noise, no DC drop at balance} 40 1285 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 1250 0 0 {name=RD2 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1220 0 0 {name=l80 sig_type=std_logic lab=T2A}
C {lab_pin.sym} 300 1280 0 0 {name=l81 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 280 1250 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {copy of RD1} 340 1285 0 0 0.15 0.15 {}
