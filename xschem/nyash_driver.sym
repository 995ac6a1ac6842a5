v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
nyash_driver.sym : non-overlap switch driver
----------------------------------------------------------------------------} -200 -200 0 0 0.15 0.15 {hide=instance}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 0 -100 0 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 -120 40 -100 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=CLK dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=TRK dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=TRK_B dir=out}
B 5 117.5 37.5 122.5 42.5 {name=HOLD dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=PD dir=in}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 55 0 0 0.2 0.2 {}
T {CLK} -95 -10 0 0 0.2 0.2 {}
T {TRK} 95 -50 0 1 0.2 0.2 {}
T {TRK_B} 95 -10 0 1 0.2 0.2 {}
T {HOLD} 95 30 0 1 0.2 0.2 {}
T {PD} -95 30 0 0 0.2 0.2 {}
T {@symname} -70 -30 0 0 0.25 0.25 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
