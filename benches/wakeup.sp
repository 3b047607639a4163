Wake-up at +50 % of full scale
.include cells/loop.spice
.include cells/loops.spice
.include benches/include/logic_cosim.spice

.param vinp=0.525 vinn=0.375
.include benches/include/stimulus.spice
.include benches/include/clock.spice

* release at 2 ns
vpd pd0 0 pwl(0 {vddd} 2n {vddd} 2.05n 0)
rpd pd0 pd 50

.include benches/include/loops_run.spice

.control
set num_threads=1
* With the logic's XSPICE devices ngspice lowers trtol from 7 to 1, which doubled the time
* points; keep the time-step control of the analog-only benches.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(pd) v(dvalid) v(clk) v(pulsep) v(pulsen) v(vddd_sw) v(rst_n) v(vdda) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
* 50 ps steps: the widths below are measured here, where ngspice interpolates at its own time
* points. At 100 ps the same run read T_p / Ts 1.4 % longer at the same code (tt).
tran 20p 400n 0 50p
wrdata wakeup.txt v(pd) v(dvalid) v(clk) v(pulsep) v(pulsen) v(vddd_sw) v(rst_n) v(vdda) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)

* T_p / Ts: mean width of the P pulses that rise and fall within the last 100 ns
let half = v(vdda)[0]/2
let tp_count = 0
let tp_sum = 0
let tp_more = 1
while tp_more > 0.5
  let tp_index = tp_count + 1
  let tp_rise = -1
  meas tran tp_rise when v(pulsep)=$&half rise=$&tp_index td=300n
  let tp_fall = -1
  if tp_rise > 0
    meas tran tp_fall when v(pulsep)=$&half fall=1 td=$&tp_rise
  end
  if tp_fall > 0
    let tp_sum = tp_sum + tp_fall - tp_rise
    let tp_count = tp_count + 1
  else
    let tp_more = 0
  end
end
let tp_ratio = tp_sum / tp_count / 2n
print tp_count
print tp_ratio
rusage totaltime
.endc
.end
