v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------------------
nyash_trimdac.sym : 6-bit trim DAC symbol
------------------------------------------------------------} -100 -260 0 0 0.2 0.2 {hide=instance}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
T {VDD} 5 -116 0 0 0.2 0.2 {}
L 4 0 120 0 140 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {VSS} 5 100 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=TRIM_LO dir=in}
T {TRIM_LO} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=TRIM_HI dir=in}
T {TRIM_HI} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=TRIM5 dir=in}
T {TRIM5} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=TRIM4 dir=in}
T {TRIM4} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=TRIM3 dir=in}
T {TRIM3} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=TRIM2 dir=in}
T {TRIM2} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=TRIM1 dir=in}
T {TRIM1} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=TRIM0 dir=in}
T {TRIM0} -75 64 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VTRIM dir=out}
T {VTRIM} 75 -6 0 1 0.2 0.2 {}
T {@symname} -80 -175 0 0 0.3 0.3 {}
T {@name} -80 -195 0 0 0.2 0.2 {}
