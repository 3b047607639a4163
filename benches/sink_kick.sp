Sink charge per pulse with the shared gate line
.include cells/bias.spice
.include cells/sink.spice

vdda vdda 0 {vdd}
ibias vdda ibias 10u
ribias vdda ibias 1meg
vpd pd 0 0
vcode code 0 0
Xbias ibias ng bp bs bsp nd code code code code code code code pd vdda 0 bias

* X held at 0.3 V by sources that read the sink charge
vxp xp 0 0.3
vxn xn 0 0.3
Xsp xp pulsep ng nd pd vdda 0 sink
Xsn xn pulsen ng nd pd vdda 0 sink

* P at the +90 % rate (2 ns every 4.2 ns) until 200 ns, then one 40 ns pulse for the static current
vpp pp0 0 pulse(0 {vdd} 10n 50p 50p 1.95n 4.2n 45)
rpp pp0 pulsepa 50
vpl pl0 0 pwl(0 0 400n 0 400.05n {vdd} 440n {vdd} 440.05n 0)
rpl pl0 pulsepb 50
Xor pulsep pulsepa pulsepb vdda 0 sg13g2_or2_1

* N at the -90 % rate while P runs, then isolated
vpn pn0 0 pwl(0 0 40n 0 40.05n {vdd} 42n {vdd} 42.05n 0 120n 0 120.05n {vdd} 122n {vdd} 122.05n 0
+ 260n 0 260.05n {vdd} 262n {vdd} 262.05n 0 340n 0 340.05n {vdd} 342n {vdd} 342.05n 0)
rpn pn0 pulsen 50

.options reltol=1e-4 abstol=1e-10 vntol=1e-5 method=gear klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 450n 0 10p
let ip = -i(vxp)
let in = -i(vxn)
wrdata sink_kick.txt v(pulsep) v(pulsen) ip in v(ng) v(vdda) v(xsp.dump) v(xsp.d)
shell python3 $ROOT/tools/run_cpu.py sink_kick
.endc
.end
