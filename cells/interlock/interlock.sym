v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=REQ_H dir=in}
T {REQ_H} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=REQ_L dir=in}
T {REQ_L} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=GP dir=in}
T {GP} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=GN dir=in}
T {GN} -95 14 0 0 0.2 0.2 {}
L 4 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=ON_H dir=out}
T {ON_H} 95 -46 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=ON_L dir=out}
T {ON_L} 95 -26 0 1 0.2 0.2 {}
L 4 -80 -80 -80 -60 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDD dir=inout}
T {VDD} -84 -56 3 1 0.2 0.2 {}
L 4 -80 60 -80 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout}
T {VSS} -84 56 1 0 0.2 0.2 {}
T {@symname} -95 -90 0 0 0.3 0.3 {}
T {@name} -95 -110 0 0 0.2 0.2 {}
T {interlock.sym     break-before-make interlock of one leg} -100 -140 0 0 0.2 0.2 {hide=instance}
