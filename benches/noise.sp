Noise estimate at mid-scale
.include benches/include/stimulus.spice
.include benches/include/clock.spice
.param vinp=0.45 vinn=0.45
vpd pd 0 0
vcode code 0 0
Xbias ibias ng bp bs bsp nd code code code code code code code pd vdda 0 bias

* front end alone: resistor noise and the RC transfer
vfe fein 0 dc 0.45 ac 1
Xfe fein fex 0 frontend

* resistor value from a 1 V drop, for the thermal noise check
vrt rtin 0 dc 1
vrx rtx 0 dc 0
Xrt rtin rtx 0 frontend

* comparator at balance, X driven by the noise input
vcx cmpx 0 dc 0.3 ac 1
Xcmp cmpx vthr cmptrig bp pd vdda 0 comparator

* sink in its on state, X near 0.3 V through the front end from 0.3 V + I R
vsk skin 0 dc 0.9 ac 1
Xskfe skin skx 0 frontend
vskp skpulse 0 {vdd}
Xsk skx skpulse ngquiet nd pd vdda 0 sink

* The gate line is shared by P and N and cancels at mid-scale, so the sink sees it through
* a 1 MOhm, 1 F filter that keeps its DC level and drops its noise.
Rquiet ng ngquiet 1meg
Cquiet ngquiet 0 1

.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rfe = 1/i(vrx)
print rfe v(fex) v(skx) v(xcmp.o1p) v(ng) v(ngquiet) i(vsk) v(xsk.d) v(xsk.dump) v(nd)
echo "r_front_ohm = $&rfe"
ac dec 20 100k 10meg
wrdata noise_ac.txt v(fex)
noise v(fex) vfe dec 20 100k 10meg
setplot noise1
wrdata noise_front.txt inoise_spectrum
* Referred from the last linear stage, so every current-mode stage counts. Read at the first
* stage's output it left out the stages behind a gain of only 2, which dominated.
noise v(xcmp.odp,xcmp.odn) vcx dec 20 100k 10meg
setplot noise3
wrdata noise_comparator.txt inoise_spectrum
noise v(skx) vsk dec 20 100k 10meg
setplot noise5
wrdata noise_sink.txt inoise_spectrum
shell python3 $ROOT/tools/run_cpu.py noise
.endc
.end
