Pulse width at the end of the calibration and 1 us later
.include cells/bias.spice
.include cells/replica.spice
.include cells/delayline.spice
.include cells/monostable.spice
.include cells/sink.spice
.include cells/power.spice
.include benches/include/logic_cosim.spice

.param tmeas=150n tlate=1160n cycles=92 restart=1140n recycles=30

* The clock stops from 185 to 1140 ns. Nothing in the bias is clocked, and a running clock would
* cost five times the simulation time of the calibration.
.include benches/include/calibration_run.spice

.control
set num_threads=1
* With the logic's XSPICE devices ngspice lowers trtol from 7 to 1, which doubled the time
* points. Here trtol is 3 with a 100 ps largest step: with trtol 7 at 100 ps single widths scattered
* by 1.5 % (and this row read 1.7 % at tt), while trtol 3 at 100 ps gave the widths of trtol 7 at
* 50 ps in a loop deck, and the long idle stretch still runs at 100 ps.
set xtrtol=3
save v(vddd) v(cal_en) v(pulsep) v(pulsen)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
tran 20p 1182n 0 100p
let finished = 0
let finished = time[length(time)-1] ge 1181.9n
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

* pulse widths at the end of the calibration and 1 us later, one of each edge direction
foreach side p n
  meas tran first_$side trig v(pulse$side) val=$&half rise=1 td=150n targ v(pulse$side) val=$&half fall=1 td=150n
  meas tran second_$side trig v(pulse$side) val=$&half rise=2 td=150n targ v(pulse$side) val=$&half fall=2 td=150n
  meas tran third_$side trig v(pulse$side) val=$&half rise=1 td=1160n targ v(pulse$side) val=$&half fall=1 td=1160n
  meas tran fourth_$side trig v(pulse$side) val=$&half rise=2 td=1160n targ v(pulse$side) val=$&half fall=2 td=1160n
  let early_$side = (first_$side + second_$side)/2/ts
  let late_$side = (third_$side + fourth_$side)/2/ts
end
let tp_ratio_p_end = early_p
let tp_ratio_n_end = early_n
let tp_ratio_p_late = late_p
let tp_ratio_n_late = late_n
let tp_drift_p_pct = (late_p/early_p - 1)*100
let tp_drift_n_pct = (late_n/early_n - 1)*100
let tp_drift_pct = (abs(tp_drift_p_pct) + abs(tp_drift_n_pct) + abs(abs(tp_drift_p_pct) - abs(tp_drift_n_pct)))/2

* read the frozen code
let calibrated_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  let calibrated_code = calibrated_code + weight*(v(code$bit)[length(time)-1] gt half)
  let weight = 2*weight
end

print calibrated_code
print tp_ratio_p_end
print tp_ratio_n_end
print tp_ratio_p_late
print tp_ratio_n_late
print tp_drift_p_pct
print tp_drift_n_pct
print tp_drift_pct
rusage time
.endc
.end
