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
C {ipin.sym} -600 -20 0 0 {name=p7 lab=VREF}
C {ipin.sym} -600 10 0 0 {name=p8 lab=PD}
T {reference} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MR L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {takes the 10 uA bench current; L 2 for matching} 40 35 0 0 0.15 0.15 {}
T {tail bias} 0 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MC1 L=2 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 250 0 0 {name=l6 sig_type=std_logic lab=N1S}
C {lab_pin.sym} -20 220 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 220 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {50 uA copy} 40 255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=MN1 L=4 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 190 0 0 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} 320 250 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 220 0 0 {name=l11 sig_type=std_logic lab=N1}
C {lab_pin.sym} 320 220 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {turns the copy around} 340 255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MN2 L=4 W=42 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} 620 250 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 220 0 0 {name=l15 sig_type=std_logic lab=N1}
C {lab_pin.sym} 620 220 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {105 uA: 205 uA tails leave the mirror 60 uA over the 350 uA bleeders; L 4 for matching} 640 255 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=MD L=1 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 190 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 250 0 0 {name=l18 sig_type=std_logic lab=TD}
C {lab_pin.sym} 880 220 0 0 {name=l19 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 220 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {PB reference at the tail density, drain at TD} 940 255 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 220 0 0 {name=MIR L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l50 sig_type=std_logic lab=TD}
C {lab_pin.sym} 1220 250 0 0 {name=l51 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1180 220 0 0 {name=l52 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1220 220 0 0 {name=l53 sig_type=std_logic lab=VDD}
T {input-device replica at VREF: TD sits at the tail node at mid-scale, so MD sees the tails' drain voltage at every corner and the mirror keeps its share} 1240 255 0 0 0.15 0.15 {}
T {bleeder bias} 0 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MC2 L=2 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l22 sig_type=std_logic lab=NBS}
C {lab_pin.sym} -20 450 0 0 {name=l23 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 450 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {100 uA copy} 40 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MNB L=1 W=80 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=l25 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 320 480 0 0 {name=l26 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 280 450 0 0 {name=l27 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 320 450 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {NB diode: two bleeder units, for matching} 340 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 450 0 0 {name=RNB W=2.85 L=38 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 600 420 0 0 {name=l29 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 600 480 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 450 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {two bleeder resistor units} 640 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 900 450 0 0 {name=RNF W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 420 0 0 {name=l32 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 900 480 0 0 {name=l33 sig_type=std_logic lab=NB}
C {lab_pin.sym} 880 450 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {NB filter, 5 kohm with CNB} 940 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 450 0 0 {name=CNB model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 420 0 0 {name=l35 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1200 480 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {2 pF: NB noise is common to both bleeders only below the mirror pole} 1240 485 0 0 0.15 0.15 {}
T {output-stage bias} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN3 L=1 W=80 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l37 sig_type=std_logic lab=PL}
C {lab_pin.sym} 20 730 0 0 {name=l38 sig_type=std_logic lab=SN3}
C {lab_pin.sym} -20 700 0 0 {name=l39 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 20 700 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {two bleeder units, 100 uA into PL} 40 735 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 700 0 0 {name=RN3 W=2.85 L=38 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 300 670 0 0 {name=l41 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 300 730 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 700 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {two bleeder resistor units} 340 735 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 700 0 0 {name=MDL L=1 W=50 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 730 0 0 {name=l45 sig_type=std_logic lab=PL}
C {lab_pin.sym} 580 700 0 0 {name=l46 sig_type=std_logic lab=PL}
C {lab_pin.sym} 620 700 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {PL diode: 2 uA/um, the output source density; low threshold keeps PL near 0.8 V at ss_cold, above the MN3 units} 640 735 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 700 0 0 {name=CPL model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 670 0 0 {name=l48 sig_type=std_logic lab=PL}
C {lab_pin.sym} 900 730 0 0 {name=l49 sig_type=std_logic lab=VDD}
T {3 pF: ML copies PL 6 to 1, so its noise is filtered here} 940 735 0 0 0.15 0.15 {}
T {power-down} 0 850 0 0 0.3 0.3 {}
T {CNB and CPL stay on their lines and discharge: on their 100 uA branches NB and PL are back in about 0.1 us} 0 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 950 0 0 {name=MSC1 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 920 0 0 {name=l54 sig_type=std_logic lab=N1S}
C {lab_pin.sym} 20 980 0 0 {name=l55 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 950 0 0 {name=l56 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 950 0 0 {name=l57 sig_type=std_logic lab=VDD}
T {opens the 50 uA copy; L 0.5 because it holds off the full supply; at ss_cold MC1 keeps 0.33 V, still saturated} 40 985 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 950 0 0 {name=MSC2 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 920 0 0 {name=l58 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 320 980 0 0 {name=l59 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 280 950 0 0 {name=l60 sig_type=std_logic lab=PD}
C {lab_pin.sym} 320 950 0 0 {name=l61 sig_type=std_logic lab=VDD}
T {opens the 100 uA copy, as MSC1; the gate line IBIAS stays biased, so MC1 and MC2 wake at once} 340 985 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 950 0 0 {name=MPN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 920 0 0 {name=l62 sig_type=std_logic lab=N1}
C {lab_pin.sym} 620 980 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 950 0 0 {name=l64 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 950 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {N1 to VSS: MN2 off, so PB is free to rise} 640 985 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 950 0 0 {name=MPNB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 920 0 0 {name=l66 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 920 980 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 950 0 0 {name=l68 sig_type=std_logic lab=PD}
C {lab_pin.sym} 920 950 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {NBD to VSS: MN3 off; NB follows through RNF, so the bleeders turn off} 940 985 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 950 0 0 {name=MPPB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 920 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 980 0 0 {name=l71 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1180 950 0 0 {name=l72 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1220 950 0 0 {name=l73 sig_type=std_logic lab=VDD}
T {PB to VDD: the tails turn off} 1240 985 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 950 0 0 {name=MPPL L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 920 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 980 0 0 {name=l75 sig_type=std_logic lab=PL}
C {lab_pin.sym} 1480 950 0 0 {name=l76 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1520 950 0 0 {name=l77 sig_type=std_logic lab=VDD}
T {PL to VDD: ML turns off} 1540 985 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1150 0 0 {name=MPI L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1120 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1180 0 0 {name=l87 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 580 1150 0 0 {name=l88 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 1150 0 0 {name=l89 sig_type=std_logic lab=VDD}
T {PD inverter; off across the full supply in power-down, so L 0.5} 640 1185 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1150 0 0 {name=MNI L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1120 0 0 {name=l90 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 920 1180 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1150 0 0 {name=l92 sig_type=std_logic lab=PD}
C {lab_pin.sym} 920 1150 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {PD inverter} 940 1185 0 0 0.15 0.15 {}
