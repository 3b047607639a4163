Active power converting at mid-scale
.include cells/loop.spice
.include cells/loops.spice
.include cells/core.spice
.include benches/include/logic_cosim.spice
.include benches/include/macro.spice

.param vinp=0.45 vinn=0.45
.include benches/include/stimulus.spice
.include benches/include/clock.spice
vpd pd0 0 pwl(0 {vddd} 2n {vddd} 2.05n 0)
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
save v(clk) i(vdda) i(vddd) i(v.xmacro.vlogic) v(dvalid) v(vdda)
tran 20p 244n 0 100p
wrdata active.txt v(clk) i(vdda) i(vddd) i(v.xmacro.vlogic) v(dvalid) v(vdda)
shell python3 $ROOT/tools/run_cpu.py active
.endc
.end
