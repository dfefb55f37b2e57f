v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 80 -30 80 30 {}
L 4 80 30 -80 30 {}
L 4 -80 30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=IN dir=in}
T {IN} -75 -16 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=OUT dir=out}
T {OUT} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=OUTB dir=out}
T {OUTB} 75 4 0 1 0.2 0.2 {}
L 4 -60 -50 -60 -30 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=VLOGIC dir=inout}
T {VLOGIC} -64 -26 3 1 0.2 0.2 {}
L 4 -60 30 -60 50 {}
B 5 -62.5 47.5 -57.5 52.5 {name=VSS dir=inout}
T {VSS} -64 26 1 0 0.2 0.2 {}
T {@symname} -75 -60 0 0 0.3 0.3 {}
T {@name} -75 -80 0 0 0.2 0.2 {}
T {input_stage.sym     symbol of the VLOGIC input stage} -80 -110 0 0 0.2 0.2 {hide=instance}
