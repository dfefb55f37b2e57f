* ============================================================================
* stage_rc.spice     flat rc netlist of a small bridge with four switches
* ============================================================================
.subckt bridge EN PHA PHB OUTA OUTB VDD VLOGIC VSS

* ---------------------------------------------------------------- xpa, one finger drawn source first
X0 OUTA__a1 GPA__t1 VDD__s1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=40 l=0.5
X1 VDD__s2 GPA__t2 OUTA__a2 VDD__w1 sky130_fd_pr__pfet_g5v0d10v5 ad=4 pd=40 as=8 ps=80 w=40 l=0.5

* ---------------------------------------------------------------- xna, one finger drawn source first
X2 OUTA__a3 GNA__t1 VSS__s1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=40 l=0.5
X3 VSS__s2 GNA__t2 OUTA__a4 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=4 pd=40 as=8 ps=80 w=40 l=0.5
X4 OUTA__a5 GNA__t3 VSS__s3 VSS__w1 sky130_fd_pr__nfet_g5v0d10v5 ad=16 pd=160 as=32 ps=320 w=40 l=0.5

* ---------------------------------------------------------------- xpb, both fingers in one device
X5 OUTB__a1 GPB__t1 VDD__s3 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=30 as=5 ps=50 w=80 l=0.5 nf=2

* ---------------------------------------------------------------- xnb
X6 OUTB__b1 GNB__t1 VSS__s4 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=1 ps=10 w=40 l=0.5
X7 OUTB__b2 GNB__t2 VSS__s5 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=1 ps=10 w=40 l=0.5
X8 OUTB__b3 GNB__t3 VSS__s6 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=1 ps=10 w=40 l=0.5

* ---------------------------------------------------------------- interlock devices on the gates
X20 xila_n_off GPA__t9 VDD__c1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=2
X21 xila_p_on GNA__t9 VSS__c1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=12 pd=81 as=12 ps=81 w=40 l=0.5

* ---------------------------------------------------------------- driver output stages
X22 GPA__d1 xdpa_b VDD__c2 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=21 as=3 ps=21 w=10 l=0.5
X23 GPA__d2 xdpa_b VSS__c2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=21 as=3 ps=21 w=10 l=0.5
X24 GNA__d1 xdna_c VDD__c3 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=21 as=3 ps=21 w=10 l=0.5
X25 VSS__c3 xdna_c GNA__d1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=21 as=3 ps=21 w=10 l=0.5
X26 GPB__d1 xdpb_b VDD__c2 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=21 as=3 ps=21 w=10 l=0.5
X27 GPB__d1 xdpb_b VSS__c2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=21 as=3 ps=21 w=10 l=0.5
X28 GNB xdnb_c VDD__c3 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=21 as=3 ps=21 w=10 l=0.5
X29 GNB xdnb_c VSS__c3 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=21 as=3 ps=21 w=10 l=0.5
X30 xdpa_b__p1 ON_HA VDD__c2 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=6 as=1 ps=6 w=5 l=0.5

* ---------------------------------------------------------------- power meshes
Rv1 VDD VDD__s1 0.01
Rv2 VDD VDD__s2 0.01
Rv3 VDD VDD__s3 0.01
Rv4 VDD__s1 VDD__w1 0.5
Rv5 VDD VDD__c1 1
Rv6 VDD VDD__c2 1
Rv7 VDD VDD__c3 1
Rs1 VSS VSS__s1 0.01
Rs2 VSS VSS__s2 0.01
Rs3 VSS VSS__s3 0.01
Rs4 VSS__s3 VSS__w1 0.5
Rs5 VSS VSS__s4 0.01
Rs6 VSS VSS__s5 0.01
Rs7 VSS VSS__s6 0.01
Rs8 VSS VSS__c1 1
Rs9 VSS VSS__c2 1
Rs10 VSS VSS__c3 1
Ra1 OUTA OUTA__a1 0.02
Ra2 OUTA OUTA__a2 0.02
Ra3 OUTA OUTA__a3 0.02
Ra4 OUTA OUTA__a4 0.02
Ra5 OUTA OUTA__a5 0.02
Rb1 OUTB OUTB__a1 0.02
Rb2 OUTB OUTB__b1 0.02
Rb3 OUTB OUTB__b2 0.02
Rb4 OUTB OUTB__b3 0.02

* ---------------------------------------------------------------- gate meshes: routes of 2, 0.5, 1 and 0.25 ohm
Rg1 GPA__d1 GPA__e 4
Rg2 GPA__d2 GPA__e 4
Rg3 GPA__e GPA__m 1
Rg4 GPA__m GPA__t1 3
Rg5 GPA__m GPA__t2 3
Rg6 GPA__e GPA__t9 5
Rn1 GNA__d1 GNA__e 0.5
Rn2 GNA__e GNA__m 1
Rn3 GNA__m GNA__t1 3
Rn4 GNA__m GNA__t2 3
Rn5 GNA__m GNA__t3 3
Rn6 GNA__m GNA__t9 2
Rp1 GPB__d1 GPB__t1 3.5
Rq1 GNB GNB__e 0.25
Rq2 GNB__e GNB__m 1
Rq3 GNB__m GNB__t1 3
Rq4 GNB__m GNB__t2 3
Rq5 GNB__m GNB__t3 3

* ---------------------------------------------------------------- other wiring
Rk1 xdpa_b xdpa_b__p1 2
Rt1 VSS__c1 untied_substrate 0.001

* ---------------------------------------------------------------- capacitors
C1 OUTA__a1 GPA__t1 2f
C2 VDD__s1 VDD__s2 3f
C3 xdpa_b__p1 VSS__c2 1f
C4 OUTB__a1 untied_substrate 10f
C5 GNA__t1 GNA__t2 5f
C6 xdpa_b xdpa_b__p1 0.5f
.ends bridge
