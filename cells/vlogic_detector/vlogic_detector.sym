v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 20 {}
L 4 80 20 -80 20 {}
L 4 -80 20 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VLOGIC dir=in}
T {VLOGIC} -75 -6 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=OK dir=out}
T {OK} 75 -6 0 1 0.2 0.2 {}
L 4 -60 -40 -60 -20 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=VDD dir=inout}
T {VDD} -64 -16 3 1 0.2 0.2 {}
L 4 -60 20 -60 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VSS dir=inout}
T {VSS} -64 16 1 0 0.2 0.2 {}
T {@symname} -75 -50 0 0 0.3 0.3 {}
T {@name} -75 -70 0 0 0.2 0.2 {}
T {vlogic_detector.sym     symbol of the VLOGIC-absent detector} -80 -100 0 0 0.2 0.2 {hide=instance}
