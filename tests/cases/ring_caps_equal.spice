* ring_core with every ring node at 10 fF, in mixed units and one continuation line
.subckt ring_core vdd vss ictl p0 p1 p2 p3 p4 p5 p6 p7
X0 a1 b4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1
C0 a1 vss 6f
C1 a1 b1 4e-15
C2 b1 vss 0.006p
C3 a2 vss 7f
C4 a2 b2 3f
C5 b2 vss 7f
C6 a3 vss 10f
C7 b3 vss 10000a
C8 a4 vss 5f
C9 a4 vss
+ 5f
C10 b4 vss 10f
C11 vctl vss 40f
.ends ring_core
