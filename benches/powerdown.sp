Power-down current entered from conversion
.include cells/loop.spice
.include cells/loops.spice
.include cells/core.spice
.include benches/include/logic_cosim.spice
.include benches/include/macro.spice

.param vinp=0.45 vinn=0.45
.include benches/include/stimulus.spice
.include benches/include/clock.spice

* release at 2 ns, then power-down again with an edge in flight: the transient stops on the first
* P pulse after 40 ns, and vpdin steps PD back up while that pulse is high. A fixed entry time
* found no pulse in flight once the comparator and the calibration moved the pulse times.
vpd pd1 0 pwl(0 {vddd} 2n {vddd} 2.05n 0)
vpdin pd0 pd1 dc 0
rpd pd0 pd 50

Xmacro vinp vinn vthr ibias clk pd dout0 dout1 dout2 dout3 dout4 dvalid vdda vddd 0 pembroke_pulse

.options reltol=1e-3 abstol=1e-10 vntol=1e-5 klu
.control
set num_threads=1
* With the logic's XSPICE devices ngspice lowers trtol from 7 to 1, which doubled the time
* points; keep the time-step control of the analog-only benches.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(vddd) v(clk) i(vdda) i(vddd) v(pd) v(xmacro.pulsep) v(xmacro.pulsen) v(ibias) v(vdda) v(dout0) v(dvalid)
stop when time > 40n
tran 20p 250n 0 100p
let pd_level = v(vddd)[0]/2
delete all
stop when v(xmacro.pulsep) > $&pd_level
resume
delete all
let pd_entry_ns = time[length(time)-1]*1e9
print pd_entry_ns
let pd_high = 2*pd_level
alter vpdin dc = $&pd_high
resume
let finished = 0
let finished = time[length(time)-1] ge 249.9n
if finished eq 0
  echo "powerdown transient stopped early"
  quit 1
end
wrdata powerdown.txt v(clk) i(vdda) i(vddd) v(pd) v(xmacro.pulsep) v(xmacro.pulsen) v(ibias) v(vdda) v(dout0) v(dvalid)
shell python3 $ROOT/tools/run_cpu.py powerdown
.endc
.end
