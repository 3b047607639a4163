Pulse width after the calibration
.include cells/bias.spice
.include cells/replica.spice
.include cells/delayline.spice
.include cells/monostable.spice
.include cells/sink.spice
.include cells/power.spice
.include benches/include/logic_cosim.spice

.param tmeas=150n tlate=10u cycles=1000 restart=20u recycles=1
.include benches/include/calibration_run.spice

.control
set num_threads=1
* With the logic's XSPICE devices ngspice lowers trtol from 7 to 1, which doubled the time
* points; keep the time-step control of the analog-only benches.
set xtrtol=7
save v(vddd) v(pd) v(cal_en) v(pulsep) v(pulsen) v(linp) v(op15) v(linn) v(on15) v(rlin) v(ro15)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
tran 20p 172n 0 50p
let finished = 0
let finished = time[length(time)-1] ge 171.9n
if finished eq 0
  echo "calibration transient stopped early"
  quit 1
end
let ts = 2n
let half = v(vddd)[0]/2

* check that the calibration ended before the widths are taken
meas tran cal_end when v(cal_en)=$&half fall=1
let ended = 0
let ended = cal_end lt 150n
if ended eq 0
  echo "the calibration is still running at 150 ns"
  quit 1
end

* pulse widths after the calibration, one of each edge direction on each side
foreach side p n
  meas tran first_$side trig v(pulse$side) val=$&half rise=1 td=150n targ v(pulse$side) val=$&half fall=1 td=150n
  meas tran second_$side trig v(pulse$side) val=$&half rise=2 td=150n targ v(pulse$side) val=$&half fall=2 td=150n
  let tp_ratio_$side = (first_$side + second_$side)/2/ts
end

* line delays of rising launches, the loop lines against the replica at the same code
meas tran launch_p when v(linp)=$&half rise=1 td=150n
meas tran arrival_p when v(op15)=$&half rise=1 td=$&launch_p
meas tran launch_n when v(linn)=$&half rise=1 td=150n
meas tran arrival_n when v(on15)=$&half rise=1 td=$&launch_n
meas tran launch_r when v(rlin)=$&half rise=1 td=150n
meas tran arrival_r when v(ro15)=$&half rise=1 td=$&launch_r
let delay_p = arrival_p - launch_p
let delay_n = arrival_n - launch_n
let delay_r = arrival_r - launch_r
let replica_line_p_pct = (delay_p - delay_r)/ts*100
let replica_line_n_pct = (delay_n - delay_r)/ts*100
let replica_ts = delay_r/ts

* read the frozen code
let calibrated_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  let calibrated_code = calibrated_code + weight*(v(code$bit)[length(time)-1] gt half)
  let weight = 2*weight
end

print tp_ratio_p
print tp_ratio_n
print replica_line_p_pct
print replica_line_n_pct
print calibrated_code
print replica_ts
rusage time
.endc
.end
