Comparator delay on the loop's own X shapes
* X is driven through the front end: VIN = X + tau dX/dt makes X follow a target shape, with
* tau = R C read from two probe copies of the front end in the same run.
* The trip point of each direction comes from a slow ramp of the same run, so offset does not
* enter the delays.

vdda vdda 0 {vdd}
vbiassup biassup 0 {vdd}
* IBIAS at its nominal 10 uA, without the source resistance of the macro benches, so that the tail
* current is read against its design value of 40 times IBIAS
ibias biassup ibias 10u
vpd pd 0 0
vcode code 0 0
Xbias ibias ng bp bs bsp nd code code code code code code code pd vdda 0 bias

* VTHR as the macro sees it: 1 kOhm source and the wire between the loops
vthr vthr0 0 0.3
rthr vthr0 vthr 1k
cthr vthr 0 40f

* drive modes: 0 coarse ramp, 1 fine ramp about the coarse trip, 2 loop shapes, 3 held at centre
.param mode=0 centre=0.3 trip_up=0.3 trip_down=0.3 tau=40n
.param coarse_lo=0.27 coarse_hi=0.33 coarse_slope=0.5e6
.param fine_span=0.002 fine_slope=0.02e6
.param start_up={trip_up-0.02} peak_up={trip_up+0.005}
.param start_down={trip_down-0.02} peak_down={trip_down+0.005}

* coarse ramp of X: up and down at 0.5 mV/ns
.param tc1=10n tc2={tc1+(coarse_hi-coarse_lo)/coarse_slope} tc3={tc2+(coarse_hi-coarse_lo)/coarse_slope}
vcoarse vcoarse 0 pwl(0 {coarse_lo} {tc1} {coarse_lo} {tc1+1p} {coarse_lo+tau*coarse_slope} {tc2} {coarse_hi+tau*coarse_slope}
+ {tc2+1p} {coarse_hi-tau*coarse_slope} {tc3} {coarse_lo-tau*coarse_slope} {tc3+1p} {coarse_lo})

* fine ramp of X: 0.02 mV/ns over +-2 mV about the coarse trip
.param tf1=20n tf2={tf1+2*fine_span/fine_slope} tf3={tf2+2*fine_span/fine_slope}
vfine vfine 0 pwl(0 {centre-fine_span} {tf1} {centre-fine_span} {tf1+1p} {centre-fine_span+tau*fine_slope}
+ {tf2} {centre+fine_span+tau*fine_slope} {tf2+1p} {centre+fine_span-tau*fine_slope} {tf3} {centre-fine_span-tau*fine_slope}
+ {tf3+1p} {centre-fine_span})

* loop shapes: from 20 mV below to 5 mV above, then back down
* A rises at 2 mV/ns and falls at 7.5 mV/ns, B rises at 7.5 mV/ns and falls at 15 mV/ns.
* A starts 10 ns after the operating point and B 10 ns after A ends (A ends by 26 ns and B by
* 41 ns at any trip point), because the 10 ps step of this run costs as much idle as busy.
.param ra=2e6 fa=7.5e6 rb=7.5e6 fb=15e6
.param ta1=10n ta2={ta1+(peak_up-start_up)/ra} ta3={ta2+(peak_down-start_down)/fa}
.param tb1={ta3+10n} tb2={tb1+(peak_up-start_up)/rb} tb3={tb2+(peak_down-start_down)/fb}
vshape vshape 0 pwl(0 {start_up} {ta1} {start_up} {ta1+1p} {start_up+tau*ra} {ta2} {peak_up+tau*ra}
+ {ta2+1p} {peak_down-tau*fa} {ta3} {start_down-tau*fa} {ta3+1p} {start_down} {tb1} {start_up}
+ {tb1+1p} {start_up+tau*rb} {tb2} {peak_up+tau*rb} {tb2+1p} {peak_down-tau*fb} {tb3} {start_down-tau*fb}
+ {tb3+1p} {start_down} 52n {start_down})

* select the drive through 50 ohm, as the bench sources of the macro
bdrive vdrive 0 v = {mode} < 0.5 ? v(vcoarse) : ({mode} < 1.5 ? v(vfine) : ({mode} < 2.5 ? v(vshape) : {centre}))
rdrive vdrive vin 50

Xfe vin x 0 frontend
* own supply, for the comparator's current at balance
vcmp cmpsup 0 {vdd}
Xcmp x vthr trig bp pd cmpsup 0 comparator
* the monostable's fire gate as the load
Xload fire trig idle vdda 0 sg13g2_and2_1
vidle idle 0 {vdd}

* front-end probes: 1 V across one copy for R, a 10 uA step into another for C
vrt rtin 0 1
vrx rtx 0 0
Xrt rtin rtx 0 frontend
icp 0 cpx pwl(0 0 1n 0 1.01n 10u)
Xcp 0 cpx 0 frontend

.options reltol=1e-4 abstol=1e-10 vntol=1e-5 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* measure R, the tail current and C
op
let r_front = 1/i(vrx)
let tail_ua = @n.xcmp.xmt.nsg13_lv_pmos[ids]*1e6
set r_front_v = "$&r_front"
set tail_v = "$&tail_ua"
tran 20p 4n
meas tran c_v1 find v(cpx) at=2n
meas tran c_v2 find v(cpx) at=3n
let c_front = (10u - (c_v1 + c_v2)/2/$r_front_v)*1n/(c_v2 - c_v1)
* the comparator's gate adds about 0.3 pF to the front-end capacitor at X
let tau_front = $r_front_v*(c_front + 0.3p)
set tau_v = "$&tau_front"
meas tran supply find v(vdda) at=1n
let half = supply/2
set half_v = "$&half"
alterparam tau=$tau_v
reset

* find the coarse trip point
tran 0.2n 260n
meas tran coarse_up find v(x) when v(trig)=$half_v rise=1
meas tran coarse_down find v(x) when v(trig)=$half_v fall=1
let centre_x = (coarse_up + coarse_down)/2
alterparam centre=$&centre_x
alterparam mode=1
reset

* find each direction's trip point on the fine ramp
tran 0.5n 430n
meas tran trip_up find v(x) when v(trig)=$half_v rise=1
meas tran trip_down find v(x) when v(trig)=$half_v fall=1
set trip_up_v = "$&trip_up"
set trip_down_v = "$&trip_down"
let hysteresis_mv = (trip_up - trip_down)*1e3
let offset_mv = (trip_up + trip_down)/2*1e3 - 300
set hysteresis_v = "$&hysteresis_mv"
set offset_v = "$&offset_mv"
let balance_x = (trip_up + trip_down)/2
set balance_v = "$&balance_x"
alterparam trip_up=$trip_up_v
alterparam trip_down=$trip_down_v
alterparam mode=2
reset

* run the loop shapes
tran 10p 52n 0 10p
meas tran x_up_a when v(x)=$trip_up_v rise=1 from=5n
meas tran t_up_a when v(trig)=$half_v rise=1 from=5n
meas tran x_down_a when v(x)=$trip_down_v fall=1 from=5n
meas tran t_down_a when v(trig)=$half_v fall=1 from=5n
meas tran x_up_b when v(x)=$trip_up_v rise=1 from=31n
meas tran t_up_b when v(trig)=$half_v rise=1 from=31n
meas tran x_down_b when v(x)=$trip_down_v fall=1 from=31n
meas tran t_down_b when v(trig)=$half_v fall=1 from=31n

* check the slopes that X made through the trip points, over 0.5 ns on each side
foreach crossing x_up_a x_down_a x_up_b x_down_b
  let before = $crossing - 0.5n
  let after = $crossing + 0.5n
  meas tran early_$crossing find v(x) at=$&before
  meas tran late_$crossing find v(x) at=$&after
  let slope_$crossing = (late_$crossing - early_$crossing)/1n
end

* report figures
let delay_rise_2_ns = (t_up_a - x_up_a)*1e9
let delay_fall_7p5_ns = (t_down_a - x_down_a)*1e9
let delay_rise_7p5_ns = (t_up_b - x_up_b)*1e9
let delay_fall_15_ns = (t_down_b - x_down_b)*1e9
let slope_rise_2_mv_ns = slope_x_up_a*1e-6
let slope_fall_7p5_mv_ns = -slope_x_down_a*1e-6
let slope_rise_7p5_mv_ns = slope_x_up_b*1e-6
let slope_fall_15_mv_ns = -slope_x_down_b*1e-6
echo "r_front_ohm = $r_front_v"
echo "tau_front_s = $tau_v"
echo "tail_ua = $tail_v"
echo "hysteresis_mv = $hysteresis_v"
echo "offset_mv = $offset_v"
print delay_rise_2_ns
print delay_fall_7p5_ns
print delay_rise_7p5_ns
print delay_fall_15_ns
print slope_rise_2_mv_ns
print slope_fall_7p5_mv_ns
print slope_rise_7p5_mv_ns
print slope_fall_15_mv_ns

* hold X between the two trip points and read the supply current there
alterparam centre=$balance_v
alterparam mode=3
reset
op
let supply_balance_ua = -i(vcmp)*1e6
print supply_balance_ua

* Read the run time from everything, because totaltime prints nothing after a reset.
rusage everything
shell python3 $ROOT/tools/run_cpu.py comparator
.endc
.end
