Phase sampler testbench
.include cells/sampler.spice

* supplies
Vvddd vddd_sw 0 {vddd}
Vvdda vdda 0 {vddd}

* clock, twelve cycles at 500 MHz, then stopped low
Vclock clock_source 0 pwl(0 0 1n 0 1.05n {vddd} 2n {vddd} 2.05n 0 3n 0 3.05n {vddd} 4n {vddd} 4.05n 0 5n 0 5.05n {vddd} 6n {vddd} 6.05n 0 7n 0 7.05n {vddd} 8n {vddd} 8.05n 0 9n 0 9.05n {vddd} 10n {vddd} 10.05n 0 11n 0 11.05n {vddd} 12n {vddd} 12.05n 0 13n 0 13.05n {vddd} 14n {vddd} 14.05n 0 15n 0 15.05n {vddd} 16n {vddd} 16.05n 0 17n 0 17.05n {vddd} 18n {vddd} 18.05n 0 19n 0 19.05n {vddd} 20n {vddd} 20.05n 0 21n 0 21.05n {vddd} 22n {vddd} 22.05n 0 23n 0 23.05n {vddd} 24n {vddd} 24.05n 0)
Rclock clock_source clk 50

* tap drives
* A rotating thermometer code that moves three taps every cycle, applied
* 1 ns before each rising clock edge and kept moving while the clock is stopped.
Vdrive1 drive1 0 pwl(0 {vddd} 2n {vddd} 2.05n 0 12n 0 12.05n {vddd} 22n {vddd} 22.05n 0 32n 0 32.05n {vddd})
Vdrive2 drive2 0 pwl(0 {vddd} 2n {vddd} 2.05n 0 12n 0 12.05n {vddd} 22n {vddd} 22.05n 0 32n 0 32.05n {vddd})
Vdrive3 drive3 0 pwl(0 {vddd} 2n {vddd} 2.05n 0 12n 0 12.05n {vddd} 22n {vddd} 22.05n 0 32n 0 32.05n {vddd})
Vdrive4 drive4 0 pwl(0 {vddd} 4n {vddd} 4.05n 0 14n 0 14.05n {vddd} 24n {vddd} 24.05n 0 34n 0 34.05n {vddd})
Vdrive5 drive5 0 pwl(0 {vddd} 4n {vddd} 4.05n 0 14n 0 14.05n {vddd} 24n {vddd} 24.05n 0 34n 0 34.05n {vddd})
Vdrive6 drive6 0 pwl(0 {vddd} 4n {vddd} 4.05n 0 14n 0 14.05n {vddd} 24n {vddd} 24.05n 0 34n 0 34.05n {vddd})
Vdrive7 drive7 0 pwl(0 {vddd} 6n {vddd} 6.05n 0 16n 0 16.05n {vddd} 26n {vddd} 26.05n 0)
Vdrive8 drive8 0 pwl(0 {vddd} 6n {vddd} 6.05n 0 16n 0 16.05n {vddd} 26n {vddd} 26.05n 0)
Vdrive9 drive9 0 pwl(0 {vddd} 6n {vddd} 6.05n 0 16n 0 16.05n {vddd} 26n {vddd} 26.05n 0)
Vdrive10 drive10 0 pwl(0 {vddd} 8n {vddd} 8.05n 0 18n 0 18.05n {vddd} 28n {vddd} 28.05n 0)
Vdrive11 drive11 0 pwl(0 {vddd} 8n {vddd} 8.05n 0 18n 0 18.05n {vddd} 28n {vddd} 28.05n 0)
Vdrive12 drive12 0 pwl(0 {vddd} 8n {vddd} 8.05n 0 18n 0 18.05n {vddd} 28n {vddd} 28.05n 0)
Vdrive13 drive13 0 pwl(0 {vddd} 10n {vddd} 10.05n 0 20n 0 20.05n {vddd} 30n {vddd} 30.05n 0)
Vdrive14 drive14 0 pwl(0 {vddd} 10n {vddd} 10.05n 0 20n 0 20.05n {vddd} 30n {vddd} 30.05n 0)
Vdrive15 drive15 0 pwl(0 {vddd} 10n {vddd} 10.05n 0 20n 0 20.05n {vddd} 30n {vddd} 30.05n 0)

* isolation inverters on the analog supply
Xisolate1 t1 drive1 vdda 0 sg13g2_inv_1
Xisolate2 t2 drive2 vdda 0 sg13g2_inv_1
Xisolate3 t3 drive3 vdda 0 sg13g2_inv_1
Xisolate4 t4 drive4 vdda 0 sg13g2_inv_1
Xisolate5 t5 drive5 vdda 0 sg13g2_inv_1
Xisolate6 t6 drive6 vdda 0 sg13g2_inv_1
Xisolate7 t7 drive7 vdda 0 sg13g2_inv_1
Xisolate8 t8 drive8 vdda 0 sg13g2_inv_1
Xisolate9 t9 drive9 vdda 0 sg13g2_inv_1
Xisolate10 t10 drive10 vdda 0 sg13g2_inv_1
Xisolate11 t11 drive11 vdda 0 sg13g2_inv_1
Xisolate12 t12 drive12 vdda 0 sg13g2_inv_1
Xisolate13 t13 drive13 vdda 0 sg13g2_inv_1
Xisolate14 t14 drive14 vdda 0 sg13g2_inv_1
Xisolate15 t15 drive15 vdda 0 sg13g2_inv_1

* device under test
Xsampler t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clk vddd_sw 0 sampler

* second stage of the logic and its input wires
Xnext1 next1 clk q1 vddd_sw vddd_sw 0 sg13g2_dfrbpq_1
Xnext2 next2 clk q2 vddd_sw vddd_sw 0 sg13g2_dfrbpq_1
Xnext3 next3 clk q3 vddd_sw vddd_sw 0 sg13g2_dfrbpq_1
Xnext4 next4 clk q4 vddd_sw vddd_sw 0 sg13g2_dfrbpq_1
Xnext5 next5 clk q5 vddd_sw vddd_sw 0 sg13g2_dfrbpq_1
Xnext6 next6 clk q6 vddd_sw vddd_sw 0 sg13g2_dfrbpq_1
Xnext7 next7 clk q7 vddd_sw vddd_sw 0 sg13g2_dfrbpq_1
Xnext8 next8 clk q8 vddd_sw vddd_sw 0 sg13g2_dfrbpq_1
Xnext9 next9 clk q9 vddd_sw vddd_sw 0 sg13g2_dfrbpq_1
Xnext10 next10 clk q10 vddd_sw vddd_sw 0 sg13g2_dfrbpq_1
Xnext11 next11 clk q11 vddd_sw vddd_sw 0 sg13g2_dfrbpq_1
Xnext12 next12 clk q12 vddd_sw vddd_sw 0 sg13g2_dfrbpq_1
Xnext13 next13 clk q13 vddd_sw vddd_sw 0 sg13g2_dfrbpq_1
Xnext14 next14 clk q14 vddd_sw vddd_sw 0 sg13g2_dfrbpq_1
Xnext15 next15 clk q15 vddd_sw vddd_sw 0 sg13g2_dfrbpq_1
Cwire1 q1 0 5f
Cwire2 q2 0 5f
Cwire3 q3 0 5f
Cwire4 q4 0 5f
Cwire5 q5 0 5f
Cwire6 q6 0 5f
Cwire7 q7 0 5f
Cwire8 q8 0 5f
Cwire9 q9 0 5f
Cwire10 q10 0 5f
Cwire11 q11 0 5f
Cwire12 q12 0 5f
Cwire13 q13 0 5f
Cwire14 q14 0 5f
Cwire15 q15 0 5f

* clock-to-output references
* Ideal edges 180 ps and 130 ps after clock source edges in odd and even
* cycles, larger on the rise in one and on the fall in the other. The worst
* must come out as 180 ps less the few ps by which the clock net lags.
Vreference_a reference_a 0 pwl(0 0 7.18n 0 7.23n {vddd} 13.13n {vddd} 13.18n 0)
Vreference_b reference_b 0 pwl(0 0 5.13n 0 5.18n {vddd} 15.18n {vddd} 15.23n 0)

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vddd_sw) v(clk) v(reference_a) v(reference_b) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
tran 20p 36n
let finished = 0
let finished = time[length(time)-1] ge 35.9n
if finished eq 0
  echo "transient stopped early"
  quit 1
end
let supply = v(vddd_sw)[0]
let half = supply/2

* measure clock to output on both edges of every phase
meas tran clock_first when v(clk)=$&half rise=1
foreach node reference_a reference_b q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
  meas tran output_edge when v($node)=$&half rise=1 from=2.5n
  let rise_delay = output_edge - clock_first - 2n*floor((output_edge - clock_first)/2n)
  meas tran output_edge when v($node)=$&half fall=1 from=2.5n
  let fall_delay = output_edge - clock_first - 2n*floor((output_edge - clock_first)/2n)
  let delay_$node = (rise_delay gt fall_delay)*rise_delay + (rise_delay le fall_delay)*fall_delay
end

* check the delay measure on the references
let reference_ok = 0
let reference_ok = abs(delay_reference_a - 175p) le 10p
if reference_ok eq 0
  echo "delay measure gives $&delay_reference_a on reference a, 175 ps expected"
  quit 1
end
let reference_ok = 0
let reference_ok = abs(delay_reference_b - 175p) le 10p
if reference_ok eq 0
  echo "delay measure gives $&delay_reference_b on reference b, 175 ps expected"
  quit 1
end

* take the worst phase
let clk_to_q_ps = 0
foreach node q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
  let clk_to_q_ps = (delay_$node gt clk_to_q_ps)*delay_$node + (delay_$node le clk_to_q_ps)*clk_to_q_ps
end
let clk_to_q_ps = clk_to_q_ps*1e12

* compare every phase with the code at each sample instant
* Instants 1 to 11 fall 0.2 ns before the next edge. Instant 12 falls 11.5 ns
* after the last edge, while the taps keep moving, and must still hold code 11.
let captured_ok = 1
let inputs_ok = 1
let instant = 1
while instant le 12
  let step = instant - (instant gt 11)
  let level = step - 10*floor(step/10)
  let sample_time = (instant le 11)*(2n*instant + 2.8n) + (instant gt 11)*35.5n
  let input_time = 2n*step + 0.9n
  let tap = 1
  while tap le 15
    let expect = (level le 5)*(tap le 3*level) + (level gt 5)*(tap gt 3*(level - 5))
    meas tran phase_level find v(q$&tap) at=$&sample_time
    let match = 0
    let match = abs(phase_level - expect*supply) lt 0.1*supply
    let captured_ok = captured_ok and match
    meas tran tap_level find v(t$&tap) at=$&input_time
    let match = 0
    let match = abs(tap_level - expect*supply) lt 0.1*supply
    let inputs_ok = inputs_ok and match
    let tap = tap + 1
  end
  let instant = instant + 1
end

* check that the applied taps follow the code
if inputs_ok eq 0
  echo "the tap drives do not follow the thermometer code"
  quit 1
end

* check that the comparison flags a wrong code
* At instant 2 the phases hold level 2, and against level 3 exactly taps 7
* to 9 differ.
let mismatches = 0
let tap = 1
while tap le 15
  meas tran phase_level find v(q$&tap) at=6.8n
  let differs = 1
  let differs = abs(phase_level - (tap le 9)*supply) ge 0.1*supply
  let mismatches = mismatches + differs
  let tap = tap + 1
end
if mismatches ne 3
  echo "the comparison finds $&mismatches wrong phases against a wrong code, 3 expected"
  quit 1
end

* report figures
print captured_ok
print clk_to_q_ps
shell python3 $ROOT/tools/run_cpu.py sampler_block
.endc
.end
