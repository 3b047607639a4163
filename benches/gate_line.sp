Sink gate line across power-down release
.include cells/bias.spice
.include cells/sink.spice

* supplies and IBIAS
vdda vdda 0 {vdd}
vbiassup biassup 0 {vdd}
ibias biassup ibias 10u
ribias biassup ibias 1meg

* power-down released at 2 ns; the code pins rest at 64, as the logic holds them in reset
vpd pd0 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rpd pd0 pd 50
vlow low0 0 0
rlow low0 low 1k
vhigh high0 0 {vdd}
rhigh high0 high 1k
Xbias ibias ng bp bs bsp nd low low low low low low high pd vdda 0 bias

* both sinks idle on their dump nodes, X held at VTHR through 50 ohm
vx x0 0 0.3
rxp x0 xp 50
rxn x0 xn 50
vpulse pulse0 0 0
rpulse pulse0 pulse 50
Xsinkp xp pulse ng nd pd vdda 0 sink
Xsinkn xn pulse ng nd pd vdda 0 sink

.options reltol=1e-4 abstol=1e-10 vntol=1e-5 method=gear klu
.control
set num_threads=1
save v(vdda) v(ng)
tran 0.1n 1.01u 0 2n
let finished = 0
let finished = time[length(time)-1] ge 1.0099u
if finished eq 0
  echo "gate line transient stopped early"
  quit 1
end

* ng from reset release (32 ns after power-down falls) to 1 us after power-down falls
meas tran ng_before find v(ng) at=1.9n
meas tran ng_reset find v(ng) at=34n
meas tran ng_final find v(ng) at=1.002u
meas tran ng_high max v(ng) from=34n to=1.002u
meas tran ng_low min v(ng) from=34n to=1.002u
meas tran ng_peak_early max v(ng) from=2n to=34n
meas tran ng_dip_early min v(ng) from=2n to=34n
let ng_release_mv = (ng_reset - ng_final)*1e3
let above = abs(ng_high - ng_final)
let below = abs(ng_low - ng_final)
let ng_step_mv = (above + below + abs(above - below))/2*1e3
let ng_powerdown_mv = (ng_before - ng_final)*1e3
let ng_early_peak_mv = (ng_peak_early - ng_final)*1e3
let ng_early_dip_mv = (ng_dip_early - ng_final)*1e3

print ng_release_mv
print ng_step_mv
print ng_powerdown_mv
print ng_early_peak_mv
print ng_early_dip_mv
rusage time
shell python3 $ROOT/tools/run_cpu.py gate_line
.endc
.end
