Offset at zero input
.include cells/loop.spice

* zero input; the starving code is the calibrated one of each corner, told apart by its supply
.param vinp=0.45 vinn=0.45
.param code={vdd < 1.1 ? 55 : (vdd > 1.3 ? 111 : 103)}
.include benches/include/stimulus.spice
.include benches/include/pair_run.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pulsep) v(pulsen) v(clk) v(vdda)
tran 20p 316n 0 20p
wrdata offset.txt v(pulsep) v(pulsen) v(clk) v(vdda)
.endc
.end
