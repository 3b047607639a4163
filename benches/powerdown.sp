Power-down current entered from conversion
.include cells/loop.spice
.include cells/loops.spice
.include cells/core.spice
.include benches/include/logic_cosim.spice
.include benches/include/macro.spice

.param vinp=0.45 vinn=0.45
.include benches/include/stimulus.spice

* release at 2 ns, then power-down again at 46.7 ns with an edge in flight
vpd pd0 0 pwl(0 {vddd} 2n {vddd} 2.05n 0 46.7n 0 46.75n {vddd})
rpd pd0 pd 50

Xmacro vinp vinn vthr ibias clk pd dout0 dout1 dout2 dout3 dout4 dvalid vdda vddd 0 pembroke_pulse

.options reltol=1e-3 abstol=1e-10 vntol=1e-5 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) i(vdda) i(vddd) v(pd) v(xmacro.pulsep) v(xmacro.pulsen) v(ibias) v(vdda) v(dout0) v(dvalid)
tran 20p 250n 0 20p
wrdata powerdown.txt v(clk) i(vdda) i(vddd) v(pd) v(xmacro.pulsep) v(xmacro.pulsen) v(ibias) v(vdda) v(dout0) v(dvalid)
.endc
.end
