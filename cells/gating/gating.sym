v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=EN_H dir=in}
T {EN_H} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ENB_H dir=in}
T {ENB_H} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=OK dir=in}
T {OK} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=PHA_H dir=in}
T {PHA_H} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=PHB_H dir=in}
T {PHB_H} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=OUTA dir=in}
T {OUTA} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=OUTB dir=in}
T {OUTB} -95 54 0 0 0.2 0.2 {}
L 4 100 -60 120 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=REQ_HA dir=out}
T {REQ_HA} 95 -66 0 1 0.2 0.2 {}
L 4 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=REQ_LA dir=out}
T {REQ_LA} 95 -46 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=REQ_HB dir=out}
T {REQ_HB} 95 -26 0 1 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=REQ_LB dir=out}
T {REQ_LB} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=RUN dir=out}
T {RUN} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=ARM dir=out}
T {ARM} 95 34 0 1 0.2 0.2 {}
L 4 -80 -100 -80 -80 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VDD dir=inout}
T {VDD} -84 -76 3 1 0.2 0.2 {}
L 4 -80 80 -80 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VSS dir=inout}
T {VSS} -84 76 1 0 0.2 0.2 {}
T {@symname} -95 -110 0 0 0.3 0.3 {}
T {@name} -95 -130 0 0 0.2 0.2 {}
T {gating.sym     enable gating and burst state} -100 -160 0 0 0.2 0.2 {hide=instance}
