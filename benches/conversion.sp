Conversion at +50 % of full scale
.include cells/loop.spice
.include cells/loops.spice
.include cells/core.spice
.include benches/include/logic_cosim.spice
.include benches/include/macro.spice

* +50 % of full scale, +-0.075 V about 0.45 V
.param vinp=0.525 vinn=0.375
.include benches/include/stimulus.spice
.include benches/include/clock.spice

* power-down released at 2 ns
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
echo "vinp_v = 0.525"
echo "vinn_v = 0.375"
save v(clk) v(xmacro.pulsep) v(xmacro.pulsen) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dvalid) v(vdda) v(pd)
* 50 ps largest step: at 100 ps the run at ff_hot stopped on a time step too small at 170 ns
tran 20p 250n 0 50p
wrdata conversion.txt v(clk) v(xmacro.pulsep) v(xmacro.pulsen) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dvalid) v(vdda) v(pd)
rusage totaltime
shell python3 $ROOT/tools/run_cpu.py conversion
.endc
.end
