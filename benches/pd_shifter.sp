Power-down level shifter testbench
.include cells/pd_shifter.spice
.include cells/comparator.spice
.include cells/monostable.spice
.include cells/sink.spice
.include cells/bias.spice

* supplies
* The shifter has its own VDDA source, so that its current is read apart from its loads.
vdda vdda 0 {vdd}
vshift vdda_shift 0 {vdd}
vddd vddd 0 {vddd}

* PD at the VDDD level: released at 20 ns, raised again at 60 ns
vpd pd0 0 pwl(0 {vddd} 20n {vddd} 20.05n 0 60n 0 60.05n {vddd})
rpd pd0 pd 50

* device under test
Xshift pd pda vddd vdda_shift 0 pd_shifter

* loads: the PD gates of both loops and the bias, inputs at rest
vbiassup biassup 0 {vdd}
ibias biassup ibias 10u
vrest rest 0 0.3
vbelow below 0 0.25
vlow low 0 0
Xbias ibias ng bp bs bsp nd low low low low low low low pda vdda 0 bias
Xcmpp below rest trigp bp pda vdda 0 comparator
Xcmpn below rest trign bp pda vdda 0 comparator
Xmonop trigp low linp pulsep pda vdda 0 monostable
Xmonon trign low linn pulsen pda vdda 0 monostable
Xsinkp rest pulsep ng nd pda vdda 0 sink
Xsinkn rest pulsen ng nd pda vdda 0 sink

.options reltol=1e-4 abstol=1e-12 vntol=1e-6 klu
.control
set num_threads=1
save v(vdda) v(vddd) v(pd) v(pda) i(vshift) i(vddd)
tran 20p 100n 0 100p
let finished = 0
let finished = time[length(time)-1] ge 99.9n
if finished eq 0
  echo "shifter transient stopped early"
  quit 1
end

* delays from the pin to the VDDA side, each at half its own supply
let supply_a = v(vdda)[0]
let half_d = v(vddd)[0]/2
let half_a = supply_a/2
meas tran pd_fall when v(pd)=$&half_d fall=1
meas tran pda_fall when v(pda)=$&half_a fall=1
meas tran pd_rise when v(pd)=$&half_d rise=1
meas tran pda_rise when v(pda)=$&half_a rise=1
let release_ns = (pda_fall - pd_fall)*1e9
let entry_ns = (pda_rise - pd_rise)*1e9
let delay_ns = release_ns
if entry_ns > release_ns
  let delay_ns = entry_ns
end
print release_ns entry_ns delay_ns

* levels and static current late in each state
meas tran pda_pd min v(pda) from=10n to=20n
meas tran pda_active max v(pda) from=50n to=60n
let level_error_mv = (supply_a - pda_pd)*1e3
if pda_active > supply_a - pda_pd
  let level_error_mv = pda_active*1e3
end
print level_error_mv
meas tran ishift_pd avg i(vshift) from=10n to=20n
meas tran iddd_pd avg i(vddd) from=10n to=20n
meas tran ishift_active avg i(vshift) from=50n to=60n
meas tran iddd_active avg i(vddd) from=50n to=60n
let idd_pd_na = -(ishift_pd + iddd_pd)*1e9
let idd_active_na = -(ishift_active + iddd_active)*1e9
let idd_max_na = idd_pd_na
if idd_active_na > idd_pd_na
  let idd_max_na = idd_active_na
end
print idd_pd_na idd_active_na idd_max_na
shell python3 $ROOT/tools/run_cpu.py pd_shifter
.endc
.end
