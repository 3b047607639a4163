* Wake-up run: power-down released at 2 ns, 340 ns with the whole macro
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
save v(pd) v(dvalid) v(clk) v(xmacro.pulsep) v(xmacro.pulsen) v(xmacro.vddd_sw) v(xmacro.rst_n) v(vdda) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
tran 20p 340n 0 100p
wrdata wakeup.txt v(pd) v(dvalid) v(clk) v(xmacro.pulsep) v(xmacro.pulsen) v(xmacro.vddd_sw) v(xmacro.rst_n) v(vdda) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4)
.endc
