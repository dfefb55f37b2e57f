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
B 5 -122.5 -42.5 -117.5 -37.5 {name=EN dir=in}
T {EN} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=PHA dir=in}
T {PHA} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=PHB dir=in}
T {PHB} -95 -6 0 0 0.2 0.2 {}
L 4 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=OUTA dir=inout}
T {OUTA} 95 -46 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTB dir=inout}
T {OUTB} 95 -26 0 1 0.2 0.2 {}
L 4 -80 -80 -80 -60 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDD dir=inout}
T {VDD} -84 -56 3 1 0.2 0.2 {}
L 4 -60 -80 -60 -60 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=VLOGIC dir=inout}
T {VLOGIC} -64 -56 3 1 0.2 0.2 {}
L 4 -80 60 -80 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout}
T {VSS} -84 56 1 0 0.2 0.2 {}
T {@symname} -95 -90 0 0 0.3 0.3 {}
T {@name} -95 -110 0 0 0.2 0.2 {}
T {bridge.sym     full-bridge class-DE output stage} -100 -140 0 0 0.2 0.2 {hide=instance}
