v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 100 40 -100 40 {}
L 4 -100 40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ON dir=in}
T {ON} -95 -26 0 0 0.2 0.2 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=GP dir=out}
T {GP} 95 -26 0 1 0.2 0.2 {}
L 4 -80 -60 -80 -40 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
T {VDD} -84 -36 3 1 0.2 0.2 {}
L 4 -80 40 -80 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
T {VSS} -84 36 1 0 0.2 0.2 {}
T {@symname} -95 -70 0 0 0.3 0.3 {}
T {@name} -95 -90 0 0 0.2 0.2 {}
T {driver_p.sym     tapered driver of a high-side switch} -100 -120 0 0 0.2 0.2 {hide=instance}
