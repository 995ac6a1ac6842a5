v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
nyash_driver.sch : non-overlap switch driver
----------------------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
T {Clock input buffer} 80 -400 0 0 0.4 0.4 {}
T {sharpens the 200 ps host edge} 310 -210 0 0 0.2 0.2 {}
T {light load on the CLK pin, in series with MN1P} 310 -50 0 0 0.2 0.2 {}
T {fanout about 4; L 0.35, off across the full supply in power-down} 960 -210 0 0 0.2 0.2 {}
T {fanout about 4} 960 -50 0 0 0.2 0.2 {}
T {fast trk_off rise into the MNTRK gate} 1610 -210 0 0 0.2 0.2 {}
T {matches MP3 for the track edge} 1610 -50 0 0 0.2 0.2 {}
T {TRK output stage} 80 300 0 0 0.4 0.4 {}
T {gated by clk_b, so it is off before MNTRK turns on; L 0.35, off across the full supply in power-down} 310 440 0 0 0.2 0.2 {}
T {TRK rise waits for hold_late} 310 560 0 0 0.2 0.2 {}
T {output NMOS, TRK fall under 50 ps at ss_hot} 310 740 0 0 0.2 0.2 {}
T {keeper, TRK is already low when it turns on} 960 740 0 0 0.2 0.2 {}
T {TRK_B output stage} 1380 300 0 0 0.4 0.4 {}
T {output PMOS, sized so TRK_B crosses TRK within 10 ps} 1610 440 0 0 0.2 0.2 {}
T {keeper, TRK_B is already high when it turns on} 2260 440 0 0 0.2 0.2 {}
T {TRK_B fall at track start is not critical} 1610 620 0 0 0.2 0.2 {}
T {TRK_B fall at track start is not critical} 1610 740 0 0 0.2 0.2 {}
T {HOLD output} 2680 300 0 0 0.4 0.4 {}
T {minimum logic for the 20 fF converter input} 2910 440 0 0 0.2 0.2 {}
T {HOLD rise waits for trk_late} 2910 560 0 0 0.2 0.2 {}
T {minimum logic} 2910 740 0 0 0.2 0.2 {}
T {minimum size} 3560 740 0 0 0.2 0.2 {}
T {Non-overlap delays} 80 950 0 0 0.4 0.4 {}
T {long L, 1.6 ns non-overlap at ff 1.98 V 0 C} 310 1140 0 0 0.2 0.2 {}
T {long L, 1.6 ns non-overlap at ff 1.98 V 0 C} 310 1300 0 0 0.2 0.2 {}
T {long L, 1.6 ns non-overlap at ff 1.98 V 0 C} 960 1140 0 0 0.2 0.2 {}
T {long L, 1.6 ns non-overlap at ff 1.98 V 0 C} 960 1300 0 0 0.2 0.2 {}
T {long L, 1.6 ns non-overlap at ff 1.98 V 0 C} 1610 1140 0 0 0.2 0.2 {}
T {long L, 1.6 ns non-overlap at ff 1.98 V 0 C} 1610 1300 0 0 0.2 0.2 {}
T {long L, 1.6 ns non-overlap at ff 1.98 V 0 C} 2260 1140 0 0 0.2 0.2 {}
T {long L, 1.6 ns non-overlap at ff 1.98 V 0 C} 2260 1300 0 0 0.2 0.2 {}
T {long L, 1.6 ns non-overlap at ff 1.98 V 0 C} 310 1540 0 0 0.2 0.2 {}
T {long L, 1.6 ns non-overlap at ff 1.98 V 0 C} 310 1700 0 0 0.2 0.2 {}
T {long L, 1.6 ns non-overlap at ff 1.98 V 0 C} 960 1540 0 0 0.2 0.2 {}
T {long L, 1.6 ns non-overlap at ff 1.98 V 0 C} 960 1700 0 0 0.2 0.2 {}
T {long L, 1.6 ns non-overlap at ff 1.98 V 0 C} 1610 1540 0 0 0.2 0.2 {}
T {long L, 1.6 ns non-overlap at ff 1.98 V 0 C} 1610 1700 0 0 0.2 0.2 {}
T {L 0.35, off across the full supply in power-down} 2260 1540 0 0 0.2 0.2 {}
T {minimum logic} 2260 1700 0 0 0.2 0.2 {}
N 220 -200 250 -200 {lab=VDD}
N 220 -40 250 -40 {lab=VSS}
N 220 -230 220 -250 {lab=VDD}
N 220 -10 220 10 {lab=nand_mid}
N 220 -170 220 -120 {lab=clk_b}
N 220 -120 220 -70 {lab=clk_b}
N 180 -200 180 -120 {lab=CLK}
N 180 -120 180 -40 {lab=CLK}
N 120 -120 180 -120 {lab=CLK}
N 220 -120 280 -120 {lab=clk_b}
N 870 -200 900 -200 {lab=VDD}
N 870 -40 900 -40 {lab=VSS}
N 870 -230 870 -250 {lab=VDD}
N 870 -10 870 10 {lab=VSS}
N 870 -170 870 -120 {lab=clk_buf}
N 870 -120 870 -70 {lab=clk_buf}
N 830 -200 830 -120 {lab=clk_b}
N 830 -120 830 -40 {lab=clk_b}
N 770 -120 830 -120 {lab=clk_b}
N 870 -120 930 -120 {lab=clk_buf}
N 1520 -200 1550 -200 {lab=VDD}
N 1520 -40 1550 -40 {lab=VSS}
N 1520 -230 1520 -250 {lab=VDD}
N 1520 -10 1520 10 {lab=VSS}
N 1520 -170 1520 -120 {lab=trk_off}
N 1520 -120 1520 -70 {lab=trk_off}
N 1480 -200 1480 -120 {lab=clk_buf}
N 1480 -120 1480 -40 {lab=clk_buf}
N 1420 -120 1480 -120 {lab=clk_buf}
N 1520 -120 1580 -120 {lab=trk_off}
N 220 450 250 450 {lab=VDD}
N 220 570 250 570 {lab=VDD}
N 220 750 250 750 {lab=VSS}
N 870 750 900 750 {lab=VSS}
N 220 420 220 400 {lab=VDD}
N 180 450 140 450 {lab=clk_b}
N 180 570 140 570 {lab=hold_late}
N 180 750 140 750 {lab=trk_off}
N 830 750 790 750 {lab=hold_late}
N 220 480 220 510 {lab=trk_mid}
N 220 510 220 540 {lab=trk_mid}
N 220 510 250 510 {lab=trk_mid}
N 220 600 220 660 {lab=TRK}
N 220 660 220 720 {lab=TRK}
N 220 660 870 660 {lab=TRK}
N 870 660 870 720 {lab=TRK}
N 870 660 960 660 {lab=TRK}
N 220 780 220 800 {lab=VSS}
N 870 780 870 800 {lab=VSS}
N 1520 450 1550 450 {lab=VDD}
N 2170 450 2200 450 {lab=VDD}
N 1520 630 1550 630 {lab=VSS}
N 1520 750 1550 750 {lab=VSS}
N 1520 420 1520 400 {lab=VDD}
N 2170 420 2170 400 {lab=VDD}
N 1520 780 1520 800 {lab=VSS}
N 1480 450 1440 450 {lab=clk_buf}
N 2130 450 2090 450 {lab=hold_late_b}
N 1480 630 1440 630 {lab=hold_late_b}
N 1480 750 1440 750 {lab=clk_buf}
N 1520 480 1520 540 {lab=TRK_B}
N 1520 540 1520 600 {lab=TRK_B}
N 1520 540 2170 540 {lab=TRK_B}
N 2170 540 2170 480 {lab=TRK_B}
N 2170 540 2260 540 {lab=TRK_B}
N 1520 660 1520 690 {lab=trkb_mid}
N 1520 690 1520 720 {lab=trkb_mid}
N 1520 690 1550 690 {lab=trkb_mid}
N 2820 450 2850 450 {lab=VDD}
N 2820 570 2850 570 {lab=VDD}
N 2820 750 2850 750 {lab=VSS}
N 3470 750 3500 750 {lab=VSS}
N 2820 420 2820 400 {lab=VDD}
N 2820 780 2820 800 {lab=VSS}
N 3470 780 3470 800 {lab=VSS}
N 2780 450 2740 450 {lab=clk_buf}
N 2780 570 2740 570 {lab=trk_late}
N 2780 750 2740 750 {lab=clk_buf}
N 3430 750 3390 750 {lab=trk_late}
N 2820 480 2820 510 {lab=hold_mid}
N 2820 510 2820 540 {lab=hold_mid}
N 2820 510 2850 510 {lab=hold_mid}
N 2820 600 2820 660 {lab=HOLD}
N 2820 660 2820 720 {lab=HOLD}
N 2820 660 3470 660 {lab=HOLD}
N 3470 660 3470 720 {lab=HOLD}
N 3470 660 3560 660 {lab=HOLD}
N 220 1150 250 1150 {lab=VDD}
N 220 1310 250 1310 {lab=VSS}
N 220 1120 220 1100 {lab=VDD}
N 220 1340 220 1360 {lab=VSS}
N 220 1180 220 1230 {lab=trk_d1}
N 220 1230 220 1280 {lab=trk_d1}
N 180 1150 180 1230 {lab=TRK}
N 180 1230 180 1310 {lab=TRK}
N 120 1230 180 1230 {lab=TRK}
N 220 1230 280 1230 {lab=trk_d1}
N 870 1150 900 1150 {lab=VDD}
N 870 1310 900 1310 {lab=VSS}
N 870 1120 870 1100 {lab=VDD}
N 870 1340 870 1360 {lab=VSS}
N 870 1180 870 1230 {lab=trk_d2}
N 870 1230 870 1280 {lab=trk_d2}
N 830 1150 830 1230 {lab=trk_d1}
N 830 1230 830 1310 {lab=trk_d1}
N 770 1230 830 1230 {lab=trk_d1}
N 870 1230 930 1230 {lab=trk_d2}
N 1520 1150 1550 1150 {lab=VDD}
N 1520 1310 1550 1310 {lab=VSS}
N 1520 1120 1520 1100 {lab=VDD}
N 1520 1340 1520 1360 {lab=VSS}
N 1520 1180 1520 1230 {lab=trk_d3}
N 1520 1230 1520 1280 {lab=trk_d3}
N 1480 1150 1480 1230 {lab=trk_d2}
N 1480 1230 1480 1310 {lab=trk_d2}
N 1420 1230 1480 1230 {lab=trk_d2}
N 1520 1230 1580 1230 {lab=trk_d3}
N 2170 1150 2200 1150 {lab=VDD}
N 2170 1310 2200 1310 {lab=VSS}
N 2170 1120 2170 1100 {lab=VDD}
N 2170 1340 2170 1360 {lab=VSS}
N 2170 1180 2170 1230 {lab=trk_late}
N 2170 1230 2170 1280 {lab=trk_late}
N 2130 1150 2130 1230 {lab=trk_d3}
N 2130 1230 2130 1310 {lab=trk_d3}
N 2070 1230 2130 1230 {lab=trk_d3}
N 2170 1230 2230 1230 {lab=trk_late}
N 220 1550 250 1550 {lab=VDD}
N 220 1710 250 1710 {lab=VSS}
N 220 1520 220 1500 {lab=VDD}
N 220 1740 220 1760 {lab=VSS}
N 220 1580 220 1630 {lab=hold_d1}
N 220 1630 220 1680 {lab=hold_d1}
N 180 1550 180 1630 {lab=HOLD}
N 180 1630 180 1710 {lab=HOLD}
N 120 1630 180 1630 {lab=HOLD}
N 220 1630 280 1630 {lab=hold_d1}
N 870 1550 900 1550 {lab=VDD}
N 870 1710 900 1710 {lab=VSS}
N 870 1520 870 1500 {lab=VDD}
N 870 1740 870 1760 {lab=VSS}
N 870 1580 870 1630 {lab=hold_d2}
N 870 1630 870 1680 {lab=hold_d2}
N 830 1550 830 1630 {lab=hold_d1}
N 830 1630 830 1710 {lab=hold_d1}
N 770 1630 830 1630 {lab=hold_d1}
N 870 1630 930 1630 {lab=hold_d2}
N 1520 1550 1550 1550 {lab=VDD}
N 1520 1710 1550 1710 {lab=VSS}
N 1520 1520 1520 1500 {lab=VDD}
N 1520 1740 1520 1760 {lab=VSS}
N 1520 1580 1520 1630 {lab=hold_late_b}
N 1520 1630 1520 1680 {lab=hold_late_b}
N 1480 1550 1480 1630 {lab=hold_d2}
N 1480 1630 1480 1710 {lab=hold_d2}
N 1420 1630 1480 1630 {lab=hold_d2}
N 1520 1630 1580 1630 {lab=hold_late_b}
N 2170 1550 2200 1550 {lab=VDD}
N 2170 1710 2200 1710 {lab=VSS}
N 2170 1520 2170 1500 {lab=VDD}
N 2170 1740 2170 1760 {lab=VSS}
N 2170 1580 2170 1630 {lab=hold_late}
N 2170 1630 2170 1680 {lab=hold_late}
N 2130 1550 2130 1630 {lab=hold_late_b}
N 2130 1630 2130 1710 {lab=hold_late_b}
N 2070 1630 2130 1630 {lab=hold_late_b}
N 2170 1630 2230 1630 {lab=hold_late}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=CLK}
C {opin.sym} -300 -80 0 0 {name=p4 lab=TRK}
C {opin.sym} -300 -40 0 0 {name=p5 lab=TRK_B}
C {opin.sym} -300 0 0 0 {name=p6 lab=HOLD}
C {ipin.sym} -300 40 0 0 {name=p7 lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP1
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 250 -200 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=MN1
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 250 -40 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -250 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 10 0 1 {name=l4 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 120 -120 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 280 -120 0 1 {name=l6 sig_type=std_logic lab=clk_b}
C {sky130_fd_pr/pfet_01v8.sym} 850 -200 0 0 {name=MP2
L=0.35
W=12
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 -200 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 -40 0 0 {name=MN2
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 -40 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 -250 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 10 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -120 0 0 {name=l11 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 930 -120 0 1 {name=l12 sig_type=std_logic lab=clk_buf}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MP3
L=0.15
W=32
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1550 -200 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -40 0 0 {name=MN3
L=0.15
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1550 -40 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -250 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 10 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -120 0 0 {name=l17 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 1580 -120 0 1 {name=l18 sig_type=std_logic lab=trk_off}
C {sky130_fd_pr/pfet_01v8.sym} 200 450 0 0 {name=MPTRK1
L=0.35
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 250 450 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 570 0 0 {name=MPTRK2
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 250 570 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 750 0 0 {name=MNTRK
L=0.15
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 250 750 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 750 0 0 {name=MNTRKK
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 750 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 450 0 0 {name=l24 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 140 570 0 0 {name=l25 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 140 750 0 0 {name=l26 sig_type=std_logic lab=trk_off}
C {lab_pin.sym} 790 750 0 0 {name=l27 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 250 510 0 1 {name=l28 sig_type=std_logic lab=trk_mid}
C {lab_pin.sym} 960 660 0 1 {name=l29 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 220 800 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 800 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 450 0 0 {name=MPTRKB
L=0.15
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1550 450 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2150 450 0 0 {name=MPTRKBK
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2200 450 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 630 0 0 {name=MNTRKB1
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1550 630 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MNTRKB2
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1550 750 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 400 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2170 400 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 800 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 450 0 0 {name=l39 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 2090 450 0 0 {name=l40 sig_type=std_logic lab=hold_late_b}
C {lab_pin.sym} 1440 630 0 0 {name=l41 sig_type=std_logic lab=hold_late_b}
C {lab_pin.sym} 1440 750 0 0 {name=l42 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 2260 540 0 1 {name=l43 sig_type=std_logic lab=TRK_B}
C {lab_pin.sym} 1550 690 0 1 {name=l44 sig_type=std_logic lab=trkb_mid}
C {sky130_fd_pr/pfet_01v8.sym} 2800 450 0 0 {name=MPHOLD1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2850 450 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 570 0 0 {name=MPHOLD2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2850 570 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 750 0 0 {name=MNHOLD1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2850 750 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3450 750 0 0 {name=MNHOLD2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3500 750 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 400 0 1 {name=l49 sig_type=std_logic lab=hold_top}
C {lab_pin.sym} 2820 800 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3470 800 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 450 0 0 {name=l52 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 2740 570 0 0 {name=l53 sig_type=std_logic lab=trk_late}
C {lab_pin.sym} 2740 750 0 0 {name=l54 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 3390 750 0 0 {name=l55 sig_type=std_logic lab=trk_late}
C {lab_pin.sym} 2850 510 0 1 {name=l56 sig_type=std_logic lab=hold_mid}
C {lab_pin.sym} 3560 660 0 1 {name=l57 sig_type=std_logic lab=HOLD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1150 0 0 {name=MPDT1
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 250 1150 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1310 0 0 {name=MNDT1
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 250 1310 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1100 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1360 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1230 0 0 {name=l62 sig_type=std_logic lab=TRK}
C {lab_pin.sym} 280 1230 0 1 {name=l63 sig_type=std_logic lab=trk_d1}
C {sky130_fd_pr/pfet_01v8.sym} 850 1150 0 0 {name=MPDT2
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 1150 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 1310 0 0 {name=MNDT2
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 1310 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1100 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 1360 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 1230 0 0 {name=l68 sig_type=std_logic lab=trk_d1}
C {lab_pin.sym} 930 1230 0 1 {name=l69 sig_type=std_logic lab=trk_d2}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1150 0 0 {name=MPDT3
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1550 1150 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1310 0 0 {name=MNDT3
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1550 1310 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1100 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1360 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1230 0 0 {name=l74 sig_type=std_logic lab=trk_d2}
C {lab_pin.sym} 1580 1230 0 1 {name=l75 sig_type=std_logic lab=trk_d3}
C {sky130_fd_pr/pfet_01v8.sym} 2150 1150 0 0 {name=MPDT4
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2200 1150 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2150 1310 0 0 {name=MNDT4
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2200 1310 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2170 1100 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2170 1360 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2070 1230 0 0 {name=l80 sig_type=std_logic lab=trk_d3}
C {lab_pin.sym} 2230 1230 0 1 {name=l81 sig_type=std_logic lab=trk_late}
C {sky130_fd_pr/pfet_01v8.sym} 200 1550 0 0 {name=MPDH1
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 250 1550 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1710 0 0 {name=MNDH1
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 250 1710 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1500 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1760 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 1630 0 0 {name=l86 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 280 1630 0 1 {name=l87 sig_type=std_logic lab=hold_d1}
C {sky130_fd_pr/pfet_01v8.sym} 850 1550 0 0 {name=MPDH2
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 1550 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 1710 0 0 {name=MNDH2
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 1710 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1500 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 1760 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 1630 0 0 {name=l92 sig_type=std_logic lab=hold_d1}
C {lab_pin.sym} 930 1630 0 1 {name=l93 sig_type=std_logic lab=hold_d2}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1550 0 0 {name=MPDH3
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1550 1550 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1710 0 0 {name=MNDH3
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1550 1710 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1500 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1760 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1630 0 0 {name=l98 sig_type=std_logic lab=hold_d2}
C {lab_pin.sym} 1580 1630 0 1 {name=l99 sig_type=std_logic lab=hold_late_b}
C {sky130_fd_pr/pfet_01v8.sym} 2150 1550 0 0 {name=MPDH4
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2200 1550 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2150 1710 0 0 {name=MNDH4
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2200 1710 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2170 1500 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2170 1760 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2070 1630 0 0 {name=l104 sig_type=std_logic lab=hold_late_b}
C {lab_pin.sym} 2230 1630 0 1 {name=l105 sig_type=std_logic lab=hold_late}
T {Power-down} 80 1900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2050 0 0 {name=MP1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2020 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2080 0 0 {name=l107 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 180 2050 0 0 {name=l108 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 220 2050 0 0 {name=l109 sig_type=std_logic lab=VDD}
T {with MN1P makes the input a NAND, so PD holds clk_b high and the driver static in its hold state} 240 2085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 2050 0 0 {name=MN1P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 2020 0 0 {name=l110 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 870 2080 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 830 2050 0 0 {name=l112 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 870 2050 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {series with MN1, sized with it for the track edge} 890 2085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2050 0 0 {name=MPHOLDP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2020 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 2080 0 0 {name=l115 sig_type=std_logic lab=hold_top}
C {lab_pin.sym} 1480 2050 0 0 {name=l116 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1520 2050 0 0 {name=l117 sig_type=std_logic lab=VDD}
T {opens the HOLD pull-up; L 0.35 because it holds off the full supply} 1540 2085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2150 2050 0 0 {name=MNHOLDP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 2020 0 0 {name=l118 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2170 2080 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 2050 0 0 {name=l120 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2170 2050 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {HOLD low in power-down} 2190 2085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2050 0 0 {name=MPIN L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2020 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 2080 0 0 {name=l123 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2780 2050 0 0 {name=l124 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2820 2050 0 0 {name=l125 sig_type=std_logic lab=VDD}
T {PD inverter; L 0.35 because it holds off the full supply} 2840 2085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3450 2050 0 0 {name=MNIN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3470 2020 0 0 {name=l126 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 3470 2080 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3430 2050 0 0 {name=l128 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3470 2050 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {PD inverter} 3490 2085 0 0 0.15 0.15 {}
T {In power-down every minimum-length PMOS is either on or has its drain at VDD; MP2, MPTRK1, MPDH4 and MPHOLDP, which hold off the full supply, are L 0.35} 80 2250 0 0 0.2 0.2 {}
