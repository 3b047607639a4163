Wake-up at -100 % of full scale
.include cells/loop.spice
.include cells/loops.spice
.include cells/core.spice
.include benches/include/logic_cosim.spice
.include benches/include/macro.spice

.param vinp=0.3 vinn=0.6
.include benches/include/stimulus.spice
.include benches/include/clock.spice
.include benches/include/wakeup_run.spice
.control
shell python3 $ROOT/tools/run_cpu.py wakeup_full_neg
.endc
.end
