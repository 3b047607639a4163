Pulse width at the end of the calibration and 1 us later
.include cells/bias.spice
.include cells/replica.spice
.include cells/delayline.spice
.include cells/monostable.spice
.include cells/sink.spice
.include cells/pd_shifter.spice
.include cells/power.spice
.include benches/include/logic_cosim.spice

* The clock stops for good after the calibration, so both windows see the samplers unclocked.
.param tmeas=150n tlate=1160n cycles=75 pulses=4
.csparam tmeas={tmeas} tlate={tlate} pulses={pulses}
.include benches/include/calibration_run.spice

.control
set num_threads=1
save v(vddd) v(cal_en) v(pulsep) v(pulsen)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)

* The widths need a 20 ps step limit and trtol 1. At 100 ps and trtol 3 single widths read 1.7 to
* 2.6 % long, and the error changed from pulse to pulse, so the drift moved by 0.3 % with the order
* of the elements. Nothing switches in the idle stretch, so there the limit is released and
* truncation error alone sets the step. The tran line gives no largest step, so the limit is the
* 20 ps tran step, or a fiftieth of the run under nostepsizelimit. ngspice reads that variable and
* xtrtol again at each resume. The calibration keeps the 20 ps limit, because the minimum step
* grows with the limit and without it the run stopped on a step too small within its first 40 ns.
let window = 8n*pulses + 1n
let early_start = tmeas + 5n
let early_stop = early_start + window
let late_start = tlate + 5n
let late_stop = late_start + window

* run the calibration
set xtrtol=3
stop when time > $&early_start
tran 20p $&late_stop
rusage time

* run the early window
delete all
set xtrtol=1
stop when time > $&early_stop
resume
rusage time

* run the idle stretch
delete all
set nostepsizelimit
set xtrtol=3
stop when time > $&late_start
resume
rusage time

* run the late window
delete all
unset nostepsizelimit
set xtrtol=1
resume
rusage time

let finished = 0
let finished = time[length(time)-1] ge late_stop*0.9999
if finished eq 0
  echo "calibration transient stopped early"
  quit 1
end
let ts = 2n
let half = v(vddd)[0]/2

* check that the calibration ended before the widths are taken
meas tran cal_end when v(cal_en)=$&half fall=1
let ended = 0
let ended = cal_end lt tmeas
if ended eq 0
  echo "the calibration is still running at tmeas"
  quit 1
end

* average the widths of each window, as many of each edge direction
foreach side p n
  let end_$side = 0
  let late_$side = 0
  let pulse = 1
  while pulse le pulses
    meas tran width_end_$side$&pulse trig v(pulse$side) val=$&half rise=$&pulse td=$&tmeas targ v(pulse$side) val=$&half fall=$&pulse td=$&tmeas
    meas tran width_late_$side$&pulse trig v(pulse$side) val=$&half rise=$&pulse td=$&tlate targ v(pulse$side) val=$&half fall=$&pulse td=$&tlate
    let end_$side = end_$side + width_end_$side$&pulse/pulses
    let late_$side = late_$side + width_late_$side$&pulse/pulses
    let pulse = pulse + 1
  end
end
let tp_ratio_p_end = end_p/ts
let tp_ratio_n_end = end_n/ts
let tp_ratio_p_late = late_p/ts
let tp_ratio_n_late = late_n/ts
let tp_drift_p_pct = (late_p/end_p - 1)*100
let tp_drift_n_pct = (late_n/end_n - 1)*100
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
rusage everything
shell python3 $ROOT/tools/run_cpu.py calibration_drift
.endc
.end
