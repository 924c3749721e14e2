.include delay_cell.spice
.include replica_bias.spice
.include diff2cmos.spice
.subckt ring_core vdd vss ictl p0 p1 p2 p3 p4 p5 p6 p7
xbias vdd vss ictl vbn vctl replica_bias
* stage k: inputs (a{k-1}, b{k-1}) -> outputs (a{k}, b{k}); a = positive, b = negative output
* crossed return: stage 4's (a4, b4) feeds stage 1 as (inp = b4, inn = a4)
xs1 vdd vss b4 a4 a1 b1 vbn vctl delay_cell
xs2 vdd vss a1 b1 a2 b2 vbn vctl delay_cell
xs3 vdd vss a2 b2 a3 b3 vbn vctl delay_cell
xs4 vdd vss a3 b3 a4 b4 vbn vctl delay_cell
* dummies at the row's ends: off (tail gate at vss), inputs at vss, on no ring node
xd0 vdd vss vss vss d0p d0n vss vdd delay_cell
xd5 vdd vss vss vss d5p d5n vss vdd delay_cell
* converters: P[k] from stage k+1 (a, b), P[k+4] from the same pair swapped
xc0 vdd vss a1 b1 p0 diff2cmos
xc1 vdd vss a2 b2 p1 diff2cmos
xc2 vdd vss a3 b3 p2 diff2cmos
xc3 vdd vss a4 b4 p3 diff2cmos
xc4 vdd vss b1 a1 p4 diff2cmos
xc5 vdd vss b2 a2 p5 diff2cmos
xc6 vdd vss b3 a3 p6 diff2cmos
xc7 vdd vss b4 a4 p7 diff2cmos
* end converters of the converter row, so P0 and P6 see the same neighbours as the others:
* inp at vdd and inn at vss hold them static with no current, on no ring node
xcd0 vdd vss vdd vss cd0 diff2cmos
xcd5 vdd vss vdd vss cd5 diff2cmos
.ends ring_core
