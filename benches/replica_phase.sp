Replica phase detector at both ends of the code range
.include cells/bias.spice
.include cells/replica.spice
.include cells/delayline.spice

* Every source runs from vdd alone, so the deck also runs at crossed supplies and temperatures.
.param duty=0.5

* supplies and IBIAS
vdda vdda 0 {vdd}
vdddsw vddd_sw 0 {vdd}
vbiassup biassup 0 {vdd}
ibias biassup ibias 10u
ribias biassup ibias 1meg
vpd pd 0 0

* clock with the duty under test, and the replica enabled from 4 ns
vclk clk0 0 pulse(0 {vdd} 1n 50p 50p {2n*duty-50p} 2n)
rclk clk0 clk 50
ven en0 0 pwl(0 0 4n 0 4.05n {vdd})
ren en0 en 1k

* code 0 (fastest) until 40 ns, then code 127 (slowest)
vcode code0 0 pwl(0 0 40n 0 40.05n {vdd})
rcode0 code0 c0 1k
rcode1 code0 c1 1k
rcode2 code0 c2 1k
rcode3 code0 c3 1k
rcode4 code0 c4 1k
rcode5 code0 c5 1k
rcode6 code0 c6 1k

Xbias ibias ng bp bs bsp nd c0 c1 c2 c3 c4 c5 c6 pd vdda 0 bias
Xrep clk en lin o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 early vddd_sw vdda 0 replica
Xline lin o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 bs bsp vdda 0 delayline

.options reltol=1e-4 abstol=1e-10 vntol=1e-5 method=gear klu
.control
set num_threads=1
save v(vdda) v(lin) v(o15) v(early)
tran 10p 80n 0 20p
let finished = 0
let finished = time[length(time)-1] ge 79.9n
if finished eq 0
  echo "replica transient stopped early"
  quit 1
end
let half = v(vdda)[0]/2

* line delay of the last rising launch at each end
meas tran launch_fastest when v(lin)=$&half rise=1 td=26n
meas tran arrival_fastest when v(o15)=$&half rise=1 td=$&launch_fastest
meas tran launch_slowest when v(lin)=$&half rise=1 td=60n
meas tran arrival_slowest when v(o15)=$&half rise=1 td=$&launch_slowest
let delay_fastest = arrival_fastest - launch_fastest
let delay_slowest = arrival_slowest - launch_slowest
let replica_fastest_ts = delay_fastest/2n
let replica_slowest_ts = delay_slowest/2n

* the last three decisions at each end must all read the same
meas tran early_low min v(early) from=26n to=39n
meas tran late_high max v(early) from=66n to=79n
let replica_early_fastest = early_low gt half
let replica_late_slowest = late_high lt half

print replica_fastest_ts
print replica_slowest_ts
print replica_early_fastest
print replica_late_slowest
rusage time
shell python3 $ROOT/tools/run_cpu.py replica_phase
.endc
.end
