* dac_supply: idac_freq output at F = 0, 64 and 127 against its own supply
.include ../spice/saccade_ring.spice
.include fixture.spice

* CODE PINS
* Each instance takes its code at its own supply's levels, because the on switches
* of the ladder are driven from the pins.
.subckt supply_code f6 f5 f4 f3 f2 f1 f0 vss code=0 level=1.8
vf6 df6 vss dc {level*(floor(code/64)-2*floor(code/128))}
rf6 df6 f6 1k
vf5 df5 vss dc {level*(floor(code/32)-2*floor(code/64))}
rf5 df5 f5 1k
vf4 df4 vss dc {level*(floor(code/16)-2*floor(code/32))}
rf4 df4 f4 1k
vf3 df3 vss dc {level*(floor(code/8)-2*floor(code/16))}
rf3 df3 f3 1k
vf2 df2 vss dc {level*(floor(code/4)-2*floor(code/8))}
rf2 df2 f2 1k
vf1 df1 vss dc {level*(floor(code/2)-2*floor(code/4))}
rf1 df1 f1 1k
vf0 df0 vss dc {level*(floor(code/1)-2*floor(code/2))}
rf0 df0 f0 1k
.ends supply_code

* ONE DAC ON ITS OWN SUPPLY
* Own bench reference, own code pins and own ICTL diode, output through an ammeter
.subckt supply_point vdd out vss code=0 level=1.8
xref iref vss reference
xcode f6 f5 f4 f3 f2 f1 f0 vss supply_code code={code} level={level}
xdac vdd vss iref f6 f5 f4 f3 f2 f1 f0 dac idac_freq
vm dac ictl 0
xld ictl ictl vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends supply_point

* SUPPLIES
vlow vdd_low 0 {vdd-0.18}
vmid vdd_mid 0 {vdd}
vhigh vdd_high 0 {vdd+0.18}

* INSTANCES
x0low vdd_low out0low 0 supply_point code=0 level={vdd-0.18}
x0mid vdd_mid out0mid 0 supply_point code=0 level={vdd}
x0high vdd_high out0high 0 supply_point code=0 level={vdd+0.18}
x64low vdd_low out64low 0 supply_point code=64 level={vdd-0.18}
x64mid vdd_mid out64mid 0 supply_point code=64 level={vdd}
x64high vdd_high out64high 0 supply_point code=64 level={vdd+0.18}
x127low vdd_low out127low 0 supply_point code=127 level={vdd-0.18}
x127mid vdd_mid out127mid 0 supply_point code=127 level={vdd}
x127high vdd_high out127high 0 supply_point code=127 level={vdd+0.18}

.control
set num_threads=1
op

* An operating point that did not solve leaves no new plot, so no figure is printed.
strcmp unsolved $curplot const
if $unsolved = 0
  echo dac_supply bench: the operating point did not solve, so no figure is printed
else
  let i0low = @v.x0low.vm[i] * 1e6
  let i0mid = @v.x0mid.vm[i] * 1e6
  let i0high = @v.x0high.vm[i] * 1e6
  let i64low = @v.x64low.vm[i] * 1e6
  let i64mid = @v.x64mid.vm[i] * 1e6
  let i64high = @v.x64high.vm[i] * 1e6
  let i127low = @v.x127low.vm[i] * 1e6
  let i127mid = @v.x127mid.vm[i] * 1e6
  let i127high = @v.x127high.vm[i] * 1e6
  let supply_f0_pct_per_v = abs(i0high - i0low) / i0mid / 0.36 * 100
  let supply_f64_pct_per_v = abs(i64high - i64low) / i64mid / 0.36 * 100
  let supply_f127_pct_per_v = abs(i127high - i127low) / i127mid / 0.36 * 100
  let sensitivity_pct_per_v = max(supply_f0_pct_per_v, max(supply_f64_pct_per_v, supply_f127_pct_per_v))
  echo F 0 currents at low, middle and high supply (uA): $&i0low $&i0mid $&i0high
  echo F 64 currents at low, middle and high supply (uA): $&i64low $&i64mid $&i64high
  echo F 127 currents at low, middle and high supply (uA): $&i127low $&i127mid $&i127high
  print supply_f0_pct_per_v supply_f64_pct_per_v supply_f127_pct_per_v
  print sensitivity_pct_per_v
end
.endc
.end
