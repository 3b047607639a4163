Power-up and wake-up at +50 % of full scale
.include cells/loop.spice
.include cells/loops.spice
.include benches/include/logic_cosim.spice

* Supplies, IBIAS, VTHR and the inputs rise from zero in 1 ns with no initial condition. PD is
* high at the VDDD level from the start and falls a hold time after the ramp.
.param vinp=0.525 vinn=0.375 ramp=1n hold=1u
.csparam ramp={ramp} hold={hold}

* supplies, IBIAS from its own supply, VTHR and the inputs
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})
vbiassup biassup 0 pwl(0 0 {ramp} {vdd})
ibias biassup ibias pwl(0 0 {ramp} 10u)
ribias biassup ibias 1meg
vthr vthr0 0 pwl(0 0 {ramp} 0.3)
rthr vthr0 vthr 1k
vinp vinp0 0 pwl(0 0 {ramp} {vinp})
rinp vinp0 vinp 50
vinn vinn0 0 pwl(0 0 {ramp} {vinn})
rinn vinn0 vinn 50
.include benches/include/clock.spice

* PD with VDDD, then released
vpd pd0 0 pwl(0 0 {ramp} {vddd} {ramp+hold} {vddd} {ramp+hold+50p} 0)
rpd pd0 pd 50

.include benches/include/loops_run.spice

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(pd) v(dvalid) v(clk) v(pulsep) v(pulsen) v(vddd_sw) v(rst_n) v(vdda) v(xloops.ng) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
let release = ramp + hold
let stop = release + 600n
let quiet_start = ramp + 20n
let quiet_end = release - 5n

* run the ramp with the 50 ps limit, from zero on every node
stop when time > $&quiet_start
tran 50p $&stop uic

* run the rest of the hold with the limit released, since only the clock receiver switches
if quiet_end > quiet_start
  delete all
  set nostepsizelimit
  stop when time > $&quiet_end
  resume
  unset nostepsizelimit
end

* run the wake-up
delete all
resume
let finished = 0
let finished = time[length(time)-1] ge stop*0.9999
if finished eq 0
  echo "power-up transient stopped early"
  quit 1
end
meas tran ng_release find v(xloops.ng) at=$&release
let ng_end = v(xloops.ng)[length(time)-1]
let ng_short_mv = (ng_end - ng_release)*1e3
print ng_short_mv
wrdata wakeup.txt v(pd) v(dvalid) v(clk) v(pulsep) v(pulsen) v(vddd_sw) v(rst_n) v(vdda) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
shell python3 $ROOT/tools/run_cpu.py powerup
.endc
.end
