* ring_core with no capacitor on b3
.subckt ring_core vdd vss ictl p0 p1 p2 p3 p4 p5 p6 p7
C0 a1 vss 10f
C1 b1 vss 10f
C2 a2 vss 10f
C3 b2 vss 10f
C4 a3 vss 10f
C6 a4 vss 10f
C7 b4 vss 10f
.ends ring_core
