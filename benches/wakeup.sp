Wake-up at +50 % of full scale
.include cells/loop.spice
.include cells/loops.spice
.include cells/core.spice
.include benches/include/logic_cosim.spice
.include benches/include/macro.spice

.param vinp=0.525 vinn=0.375
.include benches/include/stimulus.spice
.include benches/include/wakeup_run.spice
.end
