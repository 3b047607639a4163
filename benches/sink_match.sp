Sink charge of P against N
.include cells/bias.spice
.include cells/sink.spice

* supplies and bias
vdda vdda 0 {vdd}
vbiassup biassup 0 {vdd}
ibias biassup ibias 10u
ribias biassup ibias 1meg
vpd pd 0 0
vcode code 0 0
Xbias ibias ng bp bs bsp nd code code code code code code code pd vdda 0 bias

* X held at VTHR by sources that read the charge
vxp xp 0 0.3
vxn xn 0 0.3
Xsp xp pulsep ng nd pd vdda 0 sink
Xsn xn pulsen ng nd pd vdda 0 sink

* one isolated 2 ns pulse on each side, 40 ns apart, each from its own gate
vpp pp0 0 pwl(0 0 20n 0 20.05n {vdd} 22n {vdd} 22.05n 0)
rpp pp0 pp1 50
Xgp pulsep pp1 vdda 0 sg13g2_buf_1
vpn pn0 0 pwl(0 0 60n 0 60.05n {vdd} 62n {vdd} 62.05n 0)
rpn pn0 pn1 50
Xgn pulsen pn1 vdda 0 sg13g2_buf_1

.options reltol=1e-4 abstol=1e-12 vntol=1e-6 klu
.control
set num_threads=1
tran 5p 100n 0 20p
let finished = 0
let finished = time[length(time)-1] ge 99.9n
if finished eq 0
  echo "sink transient stopped early"
  quit 1
end

* charge taken off each X over its pulse window, against the standing leakage before it
meas tran q_p integ i(vxp) from=19n to=39n
meas tran q_p_rest integ i(vxp) from=79n to=99n
meas tran q_n integ i(vxn) from=59n to=79n
meas tran q_n_rest integ i(vxn) from=79n to=99n
let charge_p_fc = (q_p - q_p_rest)*1e15
let charge_n_fc = (q_n - q_n_rest)*1e15
let charge_ratio_pct = 100*abs(charge_p_fc/charge_n_fc - 1)
print charge_p_fc
print charge_n_fc
print charge_ratio_pct
rusage totaltime
shell python3 $ROOT/tools/run_cpu.py sink_match
.endc
.end
