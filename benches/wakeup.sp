Wake-up at +50 % of full scale
.include cells/loop.spice
.include cells/loops.spice
.include benches/include/logic_cosim.spice

.param vinp=0.525 vinn=0.375
.include benches/include/stimulus.spice
.include benches/include/loops_run.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(dvalid) v(clk) v(pulsep) v(pulsen) v(vddd_sw) v(rst_n) v(vdda) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
tran 20p 400n 0 20p
wrdata wakeup.txt v(pd) v(dvalid) v(clk) v(pulsep) v(pulsen) v(vddd_sw) v(rst_n) v(vdda) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.endc
.end
