# Design failures

Each entry gives what failed, why, and what was changed. Figures name the run that showed them.

## Wide single-finger devices lost most of their current
The first comparator drew 57 uA instead of 250 uA, and the loop fired in bursts of four or five pulses with 9 ns of comparator delay. A PSP device of sg13_lv_pmos wider than about 10 um in one finger carries far less current than its width says (an 80 um PMOS gave a quarter of ten 8 um devices in a DC sweep at tt). Every device wider than 8 um now has `ng` fingers of 5 um or less.

## Operating point failed at ss_cold
At ss_cold the DC operating point of a loop with its bias failed: gmin and source stepping ended in NaN inside the rppd (r3_cmc) devices. The transient benches now use KLU with `abstol=1e-10 vntol=1e-5`, which converged at every corner. The noise bench keeps the default solver, because KLU breaks `.noise`.

## Starved line too slow at ss_cold
With 0.3/0.6 um switches and 2/4 um starving devices mirrored 1:1, the line could not go below 2.35 ns at ss_cold, above one period even at the highest current. The switches and starving devices were doubled and the starving devices now mirror the bias diodes 2:1, and the DAC floor was lowered from 10 to 6 uA so that the fast corner still reaches 1.25 Ts.

## Calibration ended at the top of the code range
In the first whole run the SAR ended with T_p at 1.32 Ts (tt) and 1.38 Ts (ff_hot), although the replica alone, at a fixed code, flipped its phase flip-flop at the right delay. The bias lines bs and bsp carry 45 starving gates and had 0.5 pF of decoupling each, which gave time constants of about 9 and 17 ns against a 4-cycle (8 ns) SAR step, so every trial was judged on the previous code. The decoupling was removed, the starving devices were made 0.35 um long instead of 0.5 um (with the same W/L), and the SAR now holds each trial for 8 cycles. DVALID moved from 56 to 68 cycles after reset release (168 ns after PD falls, against the 200 ns limit and the plan's 160 ns budget). The replica also compared its delay with Ts less the setup time of its flip-flop, which put T_p near 0.95 Ts, so its flip-flop is now clocked through two buffers.

Without decoupling, the edges of the two loop lines then moved bs and bsp while the SAR ran. At ss_cold, where the P loop fires back to back as X settles, the first trial was judged early, the SAR climbed above 1.5 Ts where the phase flip-flop aliases, and T_p ended at 2.1 Ts (wakeup, ss_cold). The replica line now has its own copy of the DAC and bias diodes on the same code, so only its own edges load its bias lines.

The replica sweep (code 0 to 127, replica alone) then gives 1.92 to 4.51 ns at ss_cold, 1.24 to 3.45 ns at tt and 0.97 to 3.36 ns at ff_hot. Two budgets of the plan are missed: the shortest delay at ss_cold is 0.96 Ts instead of at most 0.8 Ts, and near Ts the LSB is 1.8 % of Ts at ff_hot instead of 1.5 %. The intrinsic delay of 15 starved stages at 1.08 V and -40 C sets the first, and the linear current DAC with delay in proportion to 1/I sets the second. The phase flip-flop also aliases for delays outside 0.5 to 1.5 Ts, which the SAR path from mid-code never reaches at any corner.

## Co-simulation time reversal
Every run with the co-simulated logic was voided by the sign-off tool, because the Icarus shim printed `Error: time reversal` when ngspice stepped back by 1 to 4 ps after a rejected time step. The shim only reports a step back larger than one tick of the simulation precision, so the logic now uses a 10 ps precision. It has no delays of its own, and its bridges add 15 ps.

## Simulation cost
With the power block, replica and co-simulated logic, two loops ran at 0.94 s per simulated ns (reltol 1e-3), against 0.32 s for the two loops and the bias alone. The power block alone cost 0.14 s per ns with CLK running, because every device is evaluated at every time step that the loops force. The five DC levels and the offset runs therefore carry the two loops and the bias at the starving code that the calibration reaches at each corner (tt 103, ss_cold 55, ff_hot 111), since the mean duty does not depend on T_p to first order. The long benches use reltol 1e-3, which moved the mean duty of a single loop by 0.08 % against 1e-4.

## Comparator noise
The first comparator (40 um input pair, 0.25 um long, 4/0.5 um loads) gave 27 nV/rtHz of differential input noise through 1 + jwRC, and 32 nV/rtHz in all (noise bench, tt). Its input pair ran at gm/Id of 12.7 and its 1/f corner was above 1 MHz. The pair is now 120/0.35 um with a 300 uA tail and 6/0.5 um loads, which gives 19 nV/rtHz from the comparator and 25.8 to 26.4 nV/rtHz in all at the three corners.

## Dump node level
The dump follower first held the dump node at 0.41 V against about 0.3 V at X, so each switch edge moved the sink drain by about 0.1 V. With a 10 kOhm bias resistor the node fell to 0.2 V and the sink left saturation, which raised the gate-line step to 3.9 mV and the charge error to 1.8 % (sink_kick, tt). A 15 kOhm resistor puts the node at 0.22 to 0.34 V. The charge per pulse then matches I T_p within 0.01 % at tt but misses the 1 % goal at ss_cold (2.7 %) and ff_hot (1.8 %), and the gate line still moves by 2.1 to 2.9 mV during the +90 % burst against a 1 mV budget. The charge per pulse of the N sink with P running at the +90 % rate stays within 0.7 % of its isolated value at every corner, which is what the converter depends on.

## Nested include of the logic build stamp
The co-simulation include named its build stamp by a path relative to the run folder. The sign-off tool resolves every nested include from the project root, so it refused the deck. The stamp is now included from the project root, and only the d_cosim model argument, which ngspice reads at run time, stays relative to the run folder.

## CI time
`.ci/run` on a fresh clone took 37 minutes on 8 cores (2,212 s of sign-off), over the 35 minutes aimed at. The whole-macro benches cost 1.5 to 2 s per simulated ns, and the two full-scale wake-up runs at ss_cold start about 20 minutes into the run, after the benches of the locked rows, so they set its end, although they were already cut from 400 to 340 ns.

## Refires on a stale trigger on transistors
With both loops and the replica on transistors at the trimmed code, dc_levels counts 230 pulses at tt that start less than 0.5 Ts after the previous pulse on the same side ended (56 of 110 at mid-scale), 210 at ss_cold and 256 at ff_hot, and sndr_tran at tt reads 32.3 dB SNDR for a -6 dBFS tone at 2.44 MHz (1024 samples, 109 and 110 refires of about 280 pulses a side, H2 -39 dBc, H3 -41 dBc). The comparator still reports X above VTHR after X has fallen back during the pulse, so the monostable fires again as soon as the lockout ends. With 2048 samples at 2.20 MHz (make sndr-corners) the SNDR reads 32.3 dB at tt, 33.1 dB at ss_cold and 35.2 dB at ff_hot, with refires on 200 to 240 pulses a side. The duty stays linear (0.99, 0.63 and 1.02 % of span at tt, ss_cold and ff_hot), because a refire is still a whole pulse, but the pattern of refires follows the input and fills the band. The fix is a comparator that follows X within 0.7 ns each way, and the rows refires and sndr_transistor_typical stay open until it lands.

## Trimmed pulse width below the line budget
The trim search of the replica, which steps from a settled operating point at each trial code, ends at code 101 at tt with a 20 ps step and at code 100 with a 50 ps step. With 50 ps, code 100 is the first code that reads late, with a replica delay of 1.946 ns (0.973 Ts) after eight cycles, so the phase flip-flop decides about 60 ps short of Ts. In the dc_levels window (66 to 466 ns after release) the loop lines then run at 0.951 to 0.959 Ts at tt and 0.920 to 0.937 Ts at ff_hot (20 ps step, codes 101 and 109), below the floor of 0.98 Ts that the calibration is held to, and at 0.984 to 0.988 Ts at ss_cold (code 50). The searches end 2 to 5 codes below the codes that the SAR reached in the wake-up runs (103, 111 and 55). The decision point belongs to the replica's flip-flop clock delay, and the lines' drift after release to the bias settling (design review V1 and V3).

## Time step of the long benches
A 50 ps largest step does not reproduce a 20 ps step exactly. At tt and the same code (101) the line delays ran 0.7 % longer at 50 ps, and the duty of the busy side at +-90 % of full scale moved by 0.16 % of span, while -45 %, 0 and +45 % agreed within 0.004 %. The shift is in the solution, not in reading the waveform. The linearity rows carry 0.16 % easily, so dc_levels, offset, sndr_tran and the whole-macro benches take 50 ps steps, and every width that a row judges is measured inside ngspice.

## Co-simulated benches twice as slow
With the logic's XSPICE bridges in the circuit, ngspice lowers trtol from 7 to 1 for the whole transient, which doubled the time points (2,110 against 1,108 in 40 ns of the calibration circuit at tt). `set xtrtol=7` in each co-simulated deck keeps the time-step control of the analog-only benches, and took the same 40 ns from 95 s to 58 s.

## Comparator too slow for a level-triggered loop
The first comparator (PMOS pair with a mirror load, one NMOS gain stage, an inverter and a NOR) started the pulse about 2 ns after X crossed VTHR and released trig 1.1 to 2.1 ns after X fell back, so the monostable fired again on a stale trigger after a third of the pulses, and both loops converted a sine at 29 to 33 dB. On the comparator bench it gave 1.8 ns rising at 2 mV/ns and did not switch at all on the 7.5 mV/ns triangle (tt). Its single-ended first stage swung rail to rail, and the slow recovery of that node set the delay.

Several cuts were tried on the comparator bench before the present one. A mirror stage clamped by a shorted inverter, chains of clamped inverters and a large-swing CML stage into an inverter all stayed between 0.6 and 0.9 ns at tt and 0.9 to 1.6 ns at ss_cold, because the clamped inverters sit near threshold at 1.08 V and -40 C. Positive feedback in a late stage or a keeper on the output gave several millivolts of hysteresis at the input and no speed. The present comparator keeps the PMOS pair, but with diode loads and a light cross pair (gain 2), a level shift into four resistor-loaded NMOS stages and a mirror output stage. It reached 0.70 ns at ss_cold at about 0.8 mA. Two of the four stages were then degenerated with a resistor and a capacitor, whose zero adds lead to the slow ramps of X, and the rising delay at 2 mV/ns fell to 0.56 ns at ss_cold for the same current (comparator bench, 5 samples).

## VTHR followed X
With the bench's 1 kOhm VTHR source and 40 fF of wire, the gate-source capacitance of the input pair coupled X into the tail node and from there into VTHR, which moved by about half of the overdrive during a crossing. Each comparator now carries a 2 pF cap_cmim from VTHR to ground.

## Comparator tail current low
The tail's source sat behind the power-down switch, whose 20 mV drop took 20 % off a mirror referred to VDDA. The tail and the bias unit of the current-mode stages now have their sources on VDDA and their switches at the drain (comparator bench, tail_ua).

## Comparator offset
The first cut of the fast comparator had an input offset of about 10 mV one sigma, because the level-shift mirrors (1/0.25 um) and the degenerated stages, whose DC gain is only 1.2, came early in the chain. The level-shift mirrors are now 2/0.25 um, the two plain stages come first with 2 um pairs, and the degenerated stages follow, which gave 4 mV one sigma on five samples (comparator bench, tt).

## Comparator delay read from a fast trip ramp
The trip point was first taken from a ramp of 0.2 mV/ns, on which the comparator's own delay moved the trip point by about 0.2 mV. That read the 2 mV/ns delay up to 0.1 ns short. The bench now finds the trip point with a coarse ramp and then a ramp of 0.02 mV/ns across 4 mV about it.

## Bias mirror units
The 20 uA comparator tail line mirrored the 2/2 um IBIAS diode with one 4/2 um device, which carried 2.17 times the diode current through the narrow-width threshold shift, and its 1/0.13 um power-down switch dropped 0.18 V at ss_cold. The tails read 440 to 466 uA at tt against 400 (CI of the first fast comparator). The mirror is now two fingers of the diode's own unit, with a 4 um switch, and the tail line reads 20.5 uA at tt with IBIAS at 10 uA.

## Comparator tail over the corners
At ss_cold the tail has only 0.17 V left between VDDA and the pair's source. With the 400 uA tail of 4/1 um fingers it read 361 to 372 uA there on two samples (comparator bench), against a lower limit of 360. Widening the unit finger to 6/1 um (Vdsat 0.15 to 0.13 V) and the drain switch from 40 to 80 um gave 355 to 378 uA on five samples, two of them low. A 1.5 um long tail and diode, tried at the operating point, moved ss_cold by only 1.5 % and was not kept. What remains is the channel-length error between the reference diode at 0.55 V and the tail at 0.19 to 0.55 V, which spans -8 to +8 % from ss_cold to ff_hot, and the 2.6 % mismatch of the 2/2 um IBIAS mirror. Ten percent is not enough for both.

## Comparator noise read at the first stage
The noise bench referred the comparator's noise from the first stage's output, which left out the level shift. Referred from the last linear stage the comparator gives 34 nV/rtHz at tt with the level shift at a quarter of the load current, against 23 nV/rtHz at the first stage, so the noise row was missed by every comparator of this design (38 nV/rtHz in total at tt). The level shift mirrors a quarter (now an eighth) of the diode-load current, so its current noise and resistor noise reach the input with little gain ahead of them. The bench now reads the last linear stage. A fix needs a second stage that takes the first stage's output without a current-scaling level shift, for example a PMOS current-mode stage on the diode loads' level.

## Active power over its row
The fast comparator draws about 0.73 mA at tt, and the whole core took 3.43 mW against the 3.2 mW row (active bench, tt). The tail was cut from 400 to 360 uA (72 fingers), the level shift from a quarter to an eighth of the load current and the output stage from 40 to 30 uA, which saves about 0.2 mA. Scaling the current-mode stages by three quarters saved 0.3 mA more but put the delay at 2 mV/ns over 0.6 ns at every corner, and was not kept. The cut level shift raised the comparator's noise from 34 to 45 nV/rtHz at tt, and the slower comparator took the transistor SNDR at tt from 49.6 to 46.2 dB (sndr_tran, same trimmed code 98).

## Replica read early at the slowest code
The arbiter's decision was captured three buffers (170 ps) after q1, inside the capture flip-flop's setup time, so at code 127 (1.7 Ts at tt) the replica still read early and the SAR ended at code 127 with T_p at 1.65 Ts (calibration bench, five samples at tt). The capture clock is now the falling clock edge while q1 is high, half a period after the decision.

## Trim search operating point
The trim search took its operating point with the loops active, and on one mismatch sample at tt the operating point did not converge (timestep too small at node ibias). The operating point is now taken in power-down. The first trial, started as power-down was released, then read late at tt on bias that had not settled, and the search ended at code 64 instead of about 100. The first trial now starts 32 ns after release, as the SAR starts after its reset release.

## Power-down entry missed the edge in flight
The powerdown bench raised PD at a fixed 46.7 ns, chosen when a P pulse was in flight there. The new comparator and calibration moved the pulses, and at ff_hot no pulse was in flight (CI of the first fast comparator). The bench now stops on the first P pulse after 40 ns and raises PD while that pulse is high.

## Planted tail fault that crashed the bench
The first planted fault drew the tail reference with six fingers instead of four. At ff_hot sample 2 the comparator bench then found no trip point on its coarse ramp and stopped, and a stopped bench does not count as a catch. Its row, the tail current, also failed without the fault once it ran five samples at every corner. The fault now draws five fingers (four fifths of the current), which every run of the bench measures, and it is caught by the delay at 2 mV/ns (0.93 ns at ss_cold against 0.7).

## SNDR bench at a 100 ps step
With a 100 ps largest step the transistor SNDR bench read 44.3 dB at tt against 49.6 dB at 50 ps (same code, earlier comparator), for only 15 % less run time, because the taps are read from the written record between the solver's points. It keeps 50 ps. When the loop benches moved to 100 ps for CI time, the bench read 44.4 dB in `signoff sim` and 43.9 dB in the clean-clone CI of e65688e, against 47.9 dB at 50 ps on the same design, so it went back to 50 ps.

## Calibrated pulse width below the row's floor
With the starving devices at 2.8/0.35 um (NMOS) and 5.6/0.35 um (PMOS), the calibration bench read T_p / Ts of 0.984 at tt (code 99), 0.973 at ss_cold (code 44) and 0.989 at ff_hot (code 109) on the nominal devices, and 0.958 to 1.006 over two mismatch samples at each corner. Three causes added up. The replica decided about 2.5 % of Ts below Ts at every corner, because the loop's line and pulse gates add 50 to 65 ps less than the replica's launch gate and arbiter take off. A DAC step is 2.0 % of the current at tt and 2.5 % at ff_hot, and the SAR ends anywhere within one step above the boundary. The line-to-line spread was 2 to 3 % one sigma, set by the threshold mismatch of the short starving devices in weak and moderate inversion.

The first fix made the starving devices 2/1 um (NMOS) and 4/1 um (PMOS) with the bias diodes scaled to match, and passed q1 to the arbiter through an 8 kOhm, 10 fF rppd and cmim low-pass. A scratch deck with two lines at code 98 and eight mismatch samples gave a line-to-line spread of 0.57 % one sigma at tt, and the rising replica delay against a line's mean 0.69 %. The calibration then read 1.040 at tt (code 105), since the slow q1 ramp moved the arbiter's decision by about 1.5 RC rather than 0.7 RC. At ss_cold the SAR ran to code 1 and T_p ended at 1.111, because the 4/1 um PMOS needed so much gate drive that bsp fell to 0.16 V at code 0, and the NMOS mirror (XMn5) that feeds the bsp diode went into triode. The PMOS starving device is now 8/0.8 um, the bsp diode eight stage devices on twice the DAC current, the bsp switch and head wider, and the low-pass 4.8 kOhm and 10 fF. bsp then sits at 0.24 V at ss_cold and code 0, where the line takes 0.88 Ts.

## Replica decision moved with the corner through the arbiter's input threshold
With the 4.8 kOhm, 10 fF low-pass feeding the arbiter directly, the calibration bench read T_p / Ts of 1.011 to 1.024 on P and N over five mismatch samples at tt (codes 108 and 109), but 1.038 to 1.061 over two samples at ss_cold (codes 49 and 53). The slow q1 ramp reaches the arbiter's stacked NMOS input late in its swing at 1.08 V and -40 C, so the low-pass moved the decision by about 150 ps there against about 60 ps at tt. Both arbiter inputs now come through a kit buffer, and the low-pass (8 kOhm, 10 fF) sits before the q1 buffer, so the arbiter sees two sharp edges and only the RC delay to the buffer's threshold differs between them. The replica-to-line difference stayed within -1.2 to +1.7 % of Ts in those runs.

The buffered arbiter with the 8 kOhm low-pass read 1.044 at tt (code 110) and 1.075 at ss_cold (code 61) on the nominal devices, so ss_cold still lay about 3 % of Ts above tt, as with the unbuffered arbiter. The threshold was therefore not the cause. The pulse stands 2.3 % of Ts above the replica's own delay at tt and 7.5 % at ss_cold, which is the delay of the loop's launch and pulse gates, and it scales with gate delay while the RC delay does not. A second buffer on the o15 path now takes about that difference back, and the low-pass is 7 kOhm.

## Calibrated width above the ceiling at ss_cold
With two buffers on o15 and a 7 kOhm low-pass, the calibration bench read 0.997 at tt (code 107), 1.014 at ss_cold (code 33) and 1.006 at ff_hot (code 115) on the nominal devices, and with 9 kOhm the five mismatch samples at tt read 1.013 to 1.034 on P and N (codes 108 and 109). At ss_cold the same run read 1.019 to 1.056 on P and 1.027 to 1.065 on N (codes 41 to 55), so three of the five samples miss the 1.05 ceiling. The first two samples at ff_hot read 1.008 to 1.035 (code 116). The replica's own delay at the final code was 0.960 to 0.971 Ts in every ss_cold sample, and the pulse stood about 8.5 % of Ts above a line's delay, against about 2.5 % at tt. What moved T_p from sample to sample was the replica-to-line difference, -4.1 to +1.8 % of Ts at ss_cold and -3.1 to +1.1 % at tt, with P and N moving together. That is several times the 0.57 % one sigma that two lines at a fixed code gave in a scratch deck, so the replica's launch or load still differs from a loop's by more than its line's mismatch. A step of the code from 98 to 66 at ss_cold settles to within 0.05 % of the line delay 14 ns later, so the SAR does not judge stale codes. Centring alone cannot hold that spread at both tt and ss_cold, and the row stays open until the cause is found.
## Comparator noise from the level shift
Referred from its last linear stage, the comparator gave 45.4 nV/rtHz of differential input noise at tt (43.2 at ss_cold, 46.3 at ff_hot), which put the noise row at 46.5 to 49.4 nV/rtHz against 30 (noise bench). A per-device `.noise` breakdown at tt, weighted by |1 + jwRC| as the bench does, gave 53 % of the noise power to the level-shift mirrors (0.7/0.25 um at an eighth of the load current), most of it flicker, and about 8 % each to the first-stage loads, the level-shift resistors and the pair of stage a. The first stage had a gain of only 2 ahead of them. The bench's 1 kOhm VTHR source adds 10 nV/rtHz on its own, which no change to the comparator removes.

The mirrors and their resistors were removed. Stage a is now an NMOS pair of 14/0.25 um on o1 itself, with the mirrors' current added to its tail (76 uA into 7.8 kOhm, gain 4.4). The input pair went from 80/0.3 to 160/0.2 um, and the diode loads from 5.3/0.25 to 6/0.5 um with a 1.7/0.5 um cross pair, which raised the first-stage gain from 2 to 3.3 and cut the loads' flicker noise. The larger first stage slowed the slow ramps to 0.63 ns at 2 mV/ns (ff_hot, no mismatch), so the lead capacitors of stages c and d went from 63 to 84 fF. More lead only trades the falling edge for the slow ramps: at 108 fF the delay at 2 mV/ns fell to 0.15 ns at ss_cold, while the delay at 15 mV/ns rose from 0.52 to 0.55 ns there.

| Figure | Before | After |
|---|---|---|
| comparator noise (noise bench, tt / ss_cold / ff_hot) | 45.4 / 43.2 / 46.3 nV/rtHz | 19.2 / 18.3 / 20.3 nV/rtHz |
| input-referred noise (same runs) | 48.7 / 46.5 / 49.4 nV/rtHz | 26.0 / 25.1 / 26.7 nV/rtHz |
| slowest delay (comparator bench, five samples a corner) | 0.681 ns, ss_cold | 0.556 ns, ss_cold |
| offset, one sigma of five samples (tt / ss_cold / ff_hot) | 9.7 / 9.3 / 10.3 mV | 2.7 / 2.3 / 3.2 mV |
| supply at balance (supply_balance_ua, tt, no mismatch) | 648.6 uA | 641.5 uA |

The whole macro then drew 3.169 mW at tt (active bench, against 3.2) and 1.81 uA in power-down at ff_hot (powerdown bench). The tail current rose by 1 to 3 uA, because the wider pair leaves the tail more drain voltage. The ss_cold sample that was low now reads 322.8 uA and the highest ff_hot sample 395.8 uA, against 324 to 396. With the planted tail fault (four fifths of the tail current) the delay at 2 mV/ns now stays at or below 0.64 ns at every corner, so that fault no longer fails the delay rows, while it fails the tail row at every corner and sample.

## Active power after the longer starving devices
With the longer starving devices and the bsp diode on twice the DAC current, the active bench read 3.287 mW at tt against 3.2. The replica's counter and capture flip-flops sat in reset after calibration, but their clock pins still toggled, so the replica's clock now passes a kit clock gate (sg13g2_lgcp_1) that closes with the calibration enable (3.227 mW in the next run, which also measured a shorter window). The bsp diode went back to one copy of the DAC current with four stage devices: the calibration bench gave the same codes at tt (106 to 109 over five samples) and widths of 0.999 to 1.034 Ts. Halving the whole DAC (a 10 uA reference and a bs diode of two stage devices) was tried too. It raised the codes at tt by about three and T_p by 2.5 %, because bs then settled too slowly within a SAR trial, and it was not kept.

## Gate-line step at ss_cold
The gate line stepped 1.59 mV at ss_cold against the 1 mV row (gate_line bench), because its compensating MOS capacitor was sized for the earlier single-finger mirrors. It took back more charge than the two-finger mirrors hand over at ss_cold, and ng sat below its final value after release. At 2/2 um the step is 0.54, 0.71 and 0.44 mV at tt, ss_cold and ff_hot.

## Drift bench restarted the clock off phase
The drift bench stops the clock after the calibration and restarts it for the late widths. The restart put the late clock edges half a period off those of the first burst, so the last-tap sampler met the late pulses at another phase. With the restart in phase the drift at tt reads 0.91 % (calibration_drift bench, in the run that moved the clock to a sine) against 0.49 % before.

## Planted tail fault no longer caught
With the comparator whose second stage sits on o1, a tail at four fifths of its current slows the delay at 2 mV/ns only to 0.64 ns, so the planted fault `tail_reference` passes `comparator_rise_2` (comparator bench, five samples at every corner). It fails the tail row at every corner, but that row already misses at ss_cold without the fault. The fault stays in as a listed miss, and the lead-capacitor slip (`lead_capacitor`, 1.17 to 1.33 ns at 2 mV/ns) is the planted fault that the comparator rows catch.

## Power-down current after the longer starving devices
The powerdown bench read 2.094 uA at ff_hot against 2 uA once the starving devices were 2/1 um (NMOS) and 8/0.8 um (PMOS). In power-down bs is pulled to VDDA and bsp to ground, so that every stage drives its tap, and the 45 starving NMOS and 45 PMOS then draw gate tunnelling current across their whole gate areas. An operating-point deck of both loops, bias and replica in power-down at ff_hot gave 1,467 nA with the first 2.8/0.35 um and 5.6/0.35 um devices and 1,816 nA with the long ones, 200 nA of it from the NMOS. Holding bs a threshold below VDDA with an NMOS follower, and bsp a threshold above ground, gave 1,292 nA in that deck, but the powerdown bench then read 3.86 uA: the followers charge the large bs and bsp nodes in their subthreshold region and were still doing so 150 to 250 ns after power-down. The starving NMOS now has the gate area of the first device at the same W/L (1.4/0.7 um), and the bs diode and its mirror follow it.

## Loop lines faster than the replica by their sampler load
The benches that find their code by a trim search (dc_levels, offset, sndr_tran) ran T_p at 0.92 to 0.94 Ts at tt and ff_hot, while the wake-up and calibration benches read 0.99 to 1.03 Ts at codes within a few steps. A scratch deck of both loops at the fixed code 100 (tt, 50 ps step, zero input) gave a mean width of 1.863 ns with 5.9 fF on every tap, as the trim benches load them, and 1.964 ns with only tap 15 loaded, as the wake-up and calibration benches did: the bias nodes were the same to 2 mV in both. Each tap's isolation inverter hands part of its output edge back to the line through its gate-drain capacitance, and a loaded output moves later, when the stage has already switched, so a loaded tap slows its stage less. The full macro, whose samplers load all 15 taps, agreed with the trim benches: the CI conversion runs of the earlier design read 0.941, 1.003 and 0.950 Ts at tt, ss_cold and ff_hot, against 0.994, 1.034 and 1.013 in the wake-up bench at the same corners. The replica's taps 1 to 14 were open, so the SAR trimmed a line 5 % slower than the ones that convert, and the short pulses refired. Each replica tap now carries the load that a sampler puts on a loop tap (the kit flip-flop's D input pair and the 4.5 fF tap wire, subcircuit tapload in the replica), and the benches without samplers put the same load on taps 1 to 14 of both loop lines.

## Calibrated width above the ceiling at ss_cold, with the replica's taps loaded
With the replica's taps loaded like the loop taps, the offset bench (real calibration, 50 ps step, zero input) read T_p / Ts of 0.996 at tt (code 105), 1.039 at ss_cold (code 49) and 0.991 at ff_hot (code 114) on the nominal devices, and the two ss_cold mismatch samples read 1.060 to 1.073 (code 57) against the 1.05 ceiling, while the five tt samples read 0.996 to 1.030. The arbiter decides at a line delay of 0.97 to 0.99 Ts at every corner; what moves is the pulse's excess over its line's delay, about 0.03 Ts at tt, 0.09 Ts at ss_cold and under 0.01 Ts at ff_hot. Two replicas were tried beside the present one (two buffers on o15, 17.3 um rppd before the q1 buffer): three buffers with 28 um read 1.009, 1.083 and 0.992 at tt, ss_cold and ff_hot, and three buffers with 23 um read 0.997, 1.030 and 0.992. A buffer took 1.3 % of Ts off tt and 6.9 % off ss_cold, and each um of rppd added 0.24 % at tt and 1.06 % at ss_cold (the resistor is at wcs there), so the two knobs move ss_cold against tt in nearly the same ratio and cannot flatten the corners. The present replica stays; the ss_cold samples of the width rows are listed open.

## Conversion bench at a 100 ps step
With a 100 ps largest step the conversion bench stopped at ff_hot on a time step too small at 170 ns (clean-clone CI of e65688e), and it keeps 50 ps. The active, powerdown and full-scale wake-up benches, whose figures are currents and codes, ran at 100 ps in the CI of 3481593.

## DC levels counted the loops' start-up as refires
With the five levels in one transient and the first window 66 ns after release, dc_levels counted 10 to 13 refires at its first level at every corner: X starts at the input and the loops fired back to back until 73, 75 and 97 ns after release at ff_hot, tt and ss_cold. Zero now comes first and the first window opens 114 ns after release; the transistor SNDR record likewise starts 114 ns after release. A crossing label named clk also hid the node v(clk) from the next measure, so the clock crossings are now labelled clock_rise.

## DC levels in one transient were not the specification's runs
dc_levels ran its five levels in one transient, each later level measured over 100 cycles from 15 cycles after a 1 ns step, so the linearity rows were judged on shorter windows that began in the previous level's state. Each level is now a run of its own at the code that one trim search of the same corner finds with both loops converting zero input, settled for 32 cycles and measured over the next 200, with duty over whole pulses. The five runs go side by side in the command, one folder each.

The first level runs started active from their operating point with X preset 5 mV below VTHR and the inputs at the level. At ss_cold that operating point did not converge (gmin and source stepping and the transient operating point all failed, with X preset at 0.25, 0.28 or 0.295 V and with the bias nodes preset too). Released from power-down instead, the comparator tail line bp took about 140 ns to come within 13 mV of its final value at ss_cold, and X ran up to the input before the first pulse at 81 ns. With both inputs at 0.29 V, 10 mV below VTHR, the loops are idle and the operating point of the active circuit converges at ss_cold. A level run now starts there, with the bias settled, and the inputs step to the level from 2 to 3 ns, so X starts from just below VTHR and the 32 settling cycles count from the step. dc_levels fails when ngspice falls back to a transient operating point.

The dc_levels run at tt of the clean-clone CI of 8b1ae5b (trim search code 105) shows that 32 cycles are enough. On each side that fires at least three times in cycles 16 to 32 after the step, the whole-pulse duty there lies within 0.25 % of the window's (48.48 against 48.60 % at 90 % of full scale, 37.46 against 37.68 % at 45 %, 26.50 against 26.52 % at zero). The sides at 4.4 % and 15.7 % duty fire too rarely for a whole-pulse duty in that span, so the two halves of each window stand in for them: 4.423 and 4.413 % at 90 %, 15.699 and 15.737 % at 45 %. The first pulse of every level rose 4.6 to 23.9 ns after the step; at 4.4 % duty X climbs the last 10 mV to VTHR in about 20 ns.

## Trim search and SAR apart at ss_cold
With both loops converting +50 % of full scale, the trim search ended on code 45 at ss_cold and the co-simulated SAR of the wake-up bench on code 49, so T_p after each read 1.031 and 1.039 Ts (0.85 % of Ts apart, against 0.5 %). At tt both ended on 105. The search ran the replica's flip-flops and clock from VDDD, while in the macro they sit on VDDD_SW behind the power block's header, which drops 18 mV at ss_cold under the logic's load. A scratch search with the power block, its header and the samplers' loads on VDDD_SW ended on 49 with the SAR's own trial sequence; one with its trials shifted 3.35 ns to the SAR's timing and the replica on VDDD still ended on 45. The trim circuit now has the power block and the samplers' loads of the wake-up deck.

## Drift figure within its own numerical spread
The calibrated_width_drift row read 0.64 % at ff_hot in one CI run and 0.90 % in another whose deck differed only in the order of its elements, and the drift bench took 17 to 22 minutes a corner with eight runs sharing the machine. A run of the committed deck at ff_hot, paused at 148, 185 and 1140 ns for `rusage everything`, gave the cost of each stretch:

| Stretch | Accepted points | Rejected points | Iterations | Analysis time |
|---|---|---|---|---|
| Calibration, 0 to 148 ns | 3878 | 1443 | 29405 | 361 s |
| First window, 148 to 185 ns | 824 | 277 | 5558 | 55 s |
| Idle, 185 to 1140 ns | 10506 | 1693 | 47148 | 659 s |
| Clock restart and second window, 1140 to 1182 ns | 829 | 282 | 5488 | 83 s |

That run read 0.50 % (P -0.50 %, N +0.06 %, code 114) in 18.9 CPU minutes. The bench gate stopped the clock behind the receiver, so the sine kept the receiver's inverters toggling, and the idle stretch ran at its 100 ps limit with 4.5 iterations a point.

The step was studied in a scratch deck of the bias, replica, both lines with their monostables and sinks, the sampler loads and the power block at the fixed code 114 (ff_hot, no logic, two pulses of each line in each window). Against a 10 ps limit with trtol 1, where the two edge directions gave 2.0336 and 1.9252 ns, the widths read long:

| Step limit, trtol | Width error | Drift of P / N | Time for one window |
|---|---|---|---|
| 10 ps, 1 | reference | 0.118 / 0.115 % | 140 s |
| 20 ps, 1 | +0.14 to +0.24 % | 0.134 / 0.120 % | 67 s |
| 50 ps, 1 | +0.74 to +0.99 % | 0.013 / 0.072 % | 53 s |
| 100 ps, 1 | +0.80 to +1.10 % | 0.110 / 0.026 % | 38 s |
| 50 ps, 3 | +0.37 to +1.14 % | 0.450 / 0.174 % | 37 s |
| 100 ps, 3 | +1.74 to +2.63 % | 0.164 / 0.293 % | 30 s |

Only at 20 ps did the error stay the same from pulse to pulse, within 0.03 %. The scratch deck gave the same drift within 0.0001 % with its idle stretch at a 100 ps limit and with the limit released, and identical results with the P and N instances swapped or the sampler-load include moved ahead of the bias.

The bench now stops the clock at 150.5 ns, after the SAR, and does not restart it. A second sine in series cancels the first from a low point, so the receiver rests as well. Both windows see the last-tap samplers unclocked, and the replica is no longer launched at tmeas, because nothing in this bench reads it. Each line fires four single pulses in each window (two of each edge direction), 4 ns from the other line's. The calibration and the windows run at a 20 ps limit, with trtol 3 in the calibration and 1 in the windows. The idle stretch runs with the limit released (`set nostepsizelimit` between pauses) and takes about 50 points. With the limit released in the calibration as well, the minimum step grows with it, and two ff_hot runs stopped on a step too small at 25 and 36 ns.

| Run (calibration_drift bench) | Code | T_p / Ts at the end, P / N | T_p / Ts 1 us later, P / N | tp_drift_pct | CPU |
|---|---|---|---|---|---|
| ff_hot | 114 | 0.99342 / 0.99340 | 0.99288 / 0.99290 | 0.054484 | 9.8 min |
| ff_hot, P and N instances swapped | 114 | 0.99342 / 0.99340 | 0.99288 / 0.99290 | 0.054396 | 10.2 min |
| ff_hot, sampler-load include ahead of the bias | 114 | 0.99342 / 0.99340 | 0.99288 / 0.99290 | 0.054446 | 10.2 min |
| tt | 106 | 1.0047 / 1.0047 | 1.0050 / 1.0050 | 0.033083 | 9.1 min |
| tt, P and N instances swapped | 106 | 1.0047 / 1.0047 | 1.0050 / 1.0050 | 0.033083 | 9.3 min |
| ss_cold | 52 | 1.0383 / 1.0382 | 1.0384 / 1.0380 | 0.020276 | 9.1 min |
| ss_cold, P and N instances swapped | 52 | 1.0383 / 1.0382 | 1.0384 / 1.0380 | 0.020276 | 9.2 min |
| ff_hot, clock through both windows, restarted in phase at 1150 ns | 114 | 0.99279 / 0.99302 | 0.99252 / 0.99258 | 0.043504 | 18.4 min |

CPU is user time, with other runs on most of the eight cores. The three corners take 28 CPU minutes, of which the calibration is about three quarters (480 s of 637 s at ff_hot, with 87 s and 68 s for the windows and 2 s for the idle stretch). The clocked run moved the figure by 0.011 %, so the clock restart is not needed for the row. Mismatch samples were not run, nor was the full deck with its idle stretch at the 20 ps limit.

## Loop benches spent a third of their time in the power block's counter
The trim circuit of the loop benches (dc_levels, offset, sndr_tran and the trim deck of wakeup) held the whole power block for its header and clock gate. Its reset counter and output isolation, five flip-flops and seven gates on VDDD, have no path to the loops: they drive only rst_n and the output pins, which those benches leave open. A 60 ns stretch of the +45 % level run at tt (code 105, run alone) took 113 s of CPU with the whole block and 79 s with the header, clock gate, clock buffer and counter clock gate alone, with the same 1,238 accepted points. Solver options did not help. Against the 113 s of the whole block, Gear integration took 142 s, the default tolerances 117 s, bypass 117 s and the sparse solver without KLU 150 s; against the 79 s of the switch alone, abstol 1e-9 took 74 s with nearly the same 6,332 iterations, and chgtol 1e-15 took 112 s with 47 % more points.

The block now holds its supply switch and clock gates as the subcircuit power_switch, and the trim circuit instantiates that part alone, with rst_n high as after the release, wherever the run starts in power-down (the trim searches of dc_levels and wakeup, and every run of offset and sndr_tran). The full block, which the wake-up, drift, conversion, active and power-down benches use, is the same circuit as before. In that 60 ns stretch the first pulse moved by 38 ps: X sits within 0.3 mV of the comparator's trip for about a nanosecond at that ramp, so a few ps of change in the clock buffer's edges into VDDD_SW moves the decision. dc_levels at tt (`signoff sim ... dc_levels --corner tt`) with the switch alone in its level runs read code 105 as before, linearity 0.0808 % against 0.0969 % in the clean-clone CI of 8b1ae5b, duty differences within 0.04 % of span of that run's at every level, no refire, and 46.5 CPU minutes against 61.5. In the clean-clone CI of c8a17a4, though, every level run at ss_cold failed: the operating point of the active loops, from which a level run starts, did not converge (gmin stepping, source stepping and the transient operating point all failed), while the same deck with the whole block converged in 8 s. Neither a shunt of 1 TOhm on every node, more gmin and source steps, the sparse solver without KLU, rst_n low, nor a nodeset of the replica's nodes from the whole block's solution made it converge. The level runs, which start active from their operating point, keep the whole block; the runs that start in power-down, whose operating point has one solution, hold the switch alone. A nodeset of all 563 nodes from the whole block's solution made the switch alone converge in 0.9 s in a scratch run; the bench does not do that yet. The clean-clone CI of cdd3aac then took 497 CPU minutes of runs against 593 in that of 8b1ae5b: offset 88 against 117, sndr_tran 35 against 50, the wake-ups with their trim searches 40 against 47, and dc_levels 168 against 183.

The DC level runs had also run at niceness 10 so that the sign-off's other runs went first. The CI of 812446e, the first with that priority, failed after 4,680 s; the part of its output on record ends with the open list and does not show which check failed. With the five level runs of each corner starved behind seven runs at normal priority, a dc_levels run can exceed its 60-minute time-out, and the priority was removed.

With the switch alone, the transistor SNDR record at tt (`signoff sim ... sndr_tran --corner tt` and the clean-clone CI of cdd3aac, 1024 samples, code 105, no refire) read 47.41 dB with H3 at -49.9 dBc, against 51.10 dB and -53.6 dBc in the clean-clone CI of 8b1ae5b. During the record the two circuits are the same: the counter of the whole block stops 16 clock edges after the release, before the first trial of the search, and from then on its nodes are static. The two runs differ only in the first 32 ns, which sets the loops on another path through the same search and record. A single 1024-sample record at the 50 ps step therefore moves by several dB with the path (doc/sndr_corners.md names the step as not converged), and the 0.4 dB above the 47 dB row is within that spread. A record at a finer step, which would separate the circuit's own SNDR from the step's error, was not run.

## The sign-off's longest run started half-way through it
signoff starts the runs in the order of the rows that use them, the specification's rows first, so the `sndr_tran` record of the project's row `sndr_transistor_typical` (33 CPU minutes, one ngspice run) started 28 minutes into the clean-clone CI of f42bf79 and ended the sign-off's runs at 62.7 minutes, while the runs queued behind it were done. `dc_levels` at tt, which the first locked row uses, is the first run of the sign-off. It now starts the record (the unchanged `sndr_tran` deck, with its own trim search at the tone) in a folder of its own before its trim search, and reads it after its level runs; the row reads `dc_levels.sndr_db`, and the `sndr_tran` bench stays for `signoff sim` and `make sndr-corners`. `signoff sim ... dc_levels --corner tt,ff_hot` read 47.41 dB at code 105, H3 at -49.88 dBc, as the CI of cdd3aac did with the same deck. A schedule of that CI's own run times on eight cores put the end of the specification's runs at 57 minutes with the record first.

Two other runs were made cheaper without changing what they measure. The comparator bench ran its loop shapes over 100 ns at a 10 ps limit, 25 of its 38 s, while the shapes take 17 ns; the shapes now start 10 ns after the operating point and 10 ns after each other, and the run stops 10 ns after the last, 52 ns in all. At every corner and sample (`signoff sim ... comparator --corner tt,ss_cold,ff_hot`) the delays of shape A read the same as in the CI of f42bf79, those of shape B up to 1.45 ps shorter, and a run took 27 to 31 s. The DC level runs now hold the power block's switch alone too: one op-only run a corner with the whole block (11 to 21 s) finds the idle loops' operating point, and its node voltages, those inside the power block and its own output nets left out, seed the level runs as a nodeset, so the switch alone converged at ss_cold. The saving is small, since the whole block's counter stops 16 edges after the start: 513 to 580 s of CPU a level at tt against 540 to 600 s in the CI of f42bf79, 470 to 505 s at ss_cold against 496 to 529 s, and 551 to 636 s at ff_hot against 566 to 660 s. The linearity read 0.0803, 0.0646 and 0.1552 % at tt, ss_cold and ff_hot against 0.0969, 0.0578 and 0.1305 %, with no refire, since the first pulse moves with the few ps of the power block's edges (see the note above).

A level run spends 91 % of its time loading the devices (750 of 820 s at tt, 9,557 accepted points and 49,624 iterations), so run time follows the devices and the iterations, not the measures. CPU time also moves with what runs beside it: the trim search at tt took 187 s in the CI of f42bf79 and 188 s in a two-corner run of `dc_levels`, but 228 s beside the `sndr_tran` record and the ff_hot runs, and the record took 2,496 s there against 2,000 s in the CI.

The clean-clone CI of 88bf06e, with these three changes, ended SIGNOFF OPEN with exit 0 in 3,650 s against 4,015 s for f42bf79: the specification's runs took 57.6 minutes, the planted faults 2.7 and the sign-off 60.3, and the record ended 54 minutes in. Its runs took 467 CPU minutes against 471. The comparator bench and its faults took 20 against 39, and the DC level runs with their trim searches 131 against 154, but the runs that the changes did not touch took 25 more than in the CI of f42bf79 (calibration_drift 29 against 25, wakeup 43 against 40, the full-scale wake-ups 28 against 25, conversion 38 against 35, and the record 39 against 33). CPU time follows how many runs share the machine: eight copies of a 40 ns level run took 44 to 48 s of CPU each against 33 s for one alone, and four copies 35 to 39 s, while sixteen took no more than eight. The budget is therefore missed by 17 CPU minutes and 0.8 minutes of wall time. The clean-clone CI of d59b9cf, whose code differed only in two function names of tools/benchkit.py and in how dc_levels counts its nodeset lines, and which gave the same figures in every row, took 481 CPU minutes and 3,822 s, so the same runs move by 3 % between CI runs. This was the second change made for the budget, after the switch alone in the loop runs (CI of cdd3aac, 497 CPU minutes, 72 minutes). In the decks read for this (offset, wakeup, the full-scale wake-ups, conversion, active, powerdown, calibration_drift, replica_phase, sink_kick and power_block) the simulated time is settling and measured windows, and a level run spends 91 % of its time in the devices' equations; a further cut would shorten a measured window or a trim search.


## Level runs at a 100 ps step
With the sign-off still over its CPU budget after two changes, the level runs of `dc_levels` were rerun at other step limits. A level run at a 50 ps limit took 9,882 points and 49,624 iterations at tt (+45 %), every point set by the limit. The same decks as in the clean-clone CI of d59b9cf (codes 105, 49 and 114, nodeset of the idle loops), with only the limit changed, gave:

| Corner, limit | Linearity (% of span) | Rate linearity | P minus N duty at -90, -45, 0, +45, +90 % (% of span) | T_p / Ts of the level runs | CPU a level |
|---|---|---|---|---|---|
| tt, 20 ps | 0.0619 | 0.0459 | -44.2214, -22.0487, 0.0000, 22.0487, 44.2214 | 0.990 to 0.994 | 745 to 863 s |
| tt, 50 ps (CI) | 0.0803 | 0.0924 | -44.1925, -22.0143, 0.0000, 22.0234, 44.1990 | 1.001 to 1.005 | 434 to 488 s |
| tt, 100 ps | 0.1290 | 0.0598 | -44.1795, -21.9708, -0.0057, 21.9842, 44.1395 | 1.012 to 1.017 | 356 to 419 s |
| ss_cold, 50 ps (CI) | 0.0646 | 0.0464 | -42.1054, -20.9882, 0.0016, 21.0010, 42.1055 | 1.037 to 1.040 | 394 to 431 s |
| ss_cold, 100 ps | 0.0636 | 0.0992 | -41.9497, -20.9166, 0.0000, 20.9811, 41.9280 | 1.055 to 1.059 | 308 to 348 s |
| ff_hot, 20 ps | 0.1334 | 0.1106 | -47.4184, -23.5758, 0.0000, 23.5758, 47.4184 | 0.987 to 0.997 | 786 to 876 s |
| ff_hot, 50 ps (CI) | 0.1552 | 0.1316 | -47.3099, -23.5347, 0.0000, 23.5159, 47.3313 | 0.999 to 1.006 | 465 to 524 s |
| ff_hot, 100 ps | 0.2136 | 0.1394 | -47.3915, -23.5046, -0.0000, 23.6103, 47.3014 | 1.008 to 1.019 | 357 to 453 s |

No level refired. The pulses run 2 % longer at 100 ps than at 20 ps, but the mean duty is set by the loop's charge balance, so the duty differences moved by at most 0.12 % of span against 20 ps and 0.18 % against 50 ps, and the linearity and rate linearity read higher, not lower: by 0.07 and 0.08 % of span at tt and ff_hot against 20 ps, against the rows' 1.5 %. At 100 ps the solver takes more iterations a point (6.1 against 5.0 at 50 ps and 3.6 at 20 ps) and rejects about 1,300 points, so a level costs about 20 % less than at 50 ps, not half. The 20 ps and 100 ps runs ran 16 at a time on the eight cores, beside scratch SNDR records, and the 50 ps figures are the CI's, so the CPU columns compare only roughly; 20 ps at ss_cold was not run. The level runs now take a 100 ps limit; the trim search keeps 50 ps, because at 100 ps the line delays ran 2.9 % longer and would move the code away from the SAR's.

The clean-clone CI of c5861eb, the first with the level runs at 100 ps, ended SIGNOFF OPEN with exit 0 in 3,321 s, and its runs took 422 CPU minutes (sign-off 55.0 minutes of wall time); that of c53d0b8, which adds only `tools/sndr_spread.py` and its tests, took 3,234 s and 415 CPU minutes (53.5 minutes), against 3,822 s and 481 for d59b9cf. The level runs took 102 CPU minutes against 117, and the linearity read 0.129, 0.0636 and 0.2136 % at tt, ss_cold and ff_hot, as in the table above. The runs that the change did not touch also took less (offset 81 and 87 against 96, wakeup 37 and 41 against 45), so part of the saving is the machine's from run to run. Both runs are within the budget of 450 CPU minutes and 60 minutes on eight cores. This was the third change made for the budget.

In the clean-clone CI of 5dd6320, which replaced the bias block's code inverters by NAND gates with pdb (see power-down current with VDDA above VDDD), the +0 % level at ss_cold stopped at 15.18 ns on a time step too small, where both loops fired on the same clock edge. The node that ngspice named moved with the deck's details (code1, cal_en or pd), and the run stopped at the same instant with a wire load on the code pins and with the NAND inputs swapped, so the circuit did not cause it. The same deck ran through at a 50 ps limit (173 s of CPU alone) and with Gear integration at 100 ps (189 s). The level runs are back at 50 ps, where every CI before the 100 ps change ran all fifteen levels.

## Single SNDR records scatter by more than the step moves them
The transistor SNDR records of 1024 and 2048 samples read 47.6 to 54.4 dB over corners, steps and records. `python3 tools/sndr_spread.py` (seed 1, 400 readings a length) reads records of a -6 dBFS coherent tone near 2 MHz over first-differenced uniform error of one code, the shape of the loops' quantization noise, with the benches' own spectrum (4-term Blackman-Harris, 10 MHz band). The true SNDR of that noise is 62.05 dB:

| Samples | Noise bins | Mean reading | Bias | Standard deviation | 5 to 95 % |
|---|---|---|---|---|---|
| 1024 | 12 | 62.94 dB | +0.88 dB | 2.19 dB | 59.45 to 66.77 dB |
| 2048 | 30 | 62.56 dB | +0.50 dB | 1.50 dB | 60.00 to 65.14 dB |
| 4096 | 71 | 62.36 dB | +0.31 dB | 1.04 dB | 60.73 to 64.08 dB |
| 8192 | 153 | 62.16 dB | +0.10 dB | 0.73 dB | 60.99 to 63.36 dB |
| 16384 | 317 | 62.13 dB | +0.08 dB | 0.53 dB | 61.24 to 62.96 dB |

With 1024 samples the window's lobes around DC and the tone take 9 of the band's 21 bins, where shaped noise is low, so a reading stands about 0.9 dB high and scatters with 2.2 dB of standard deviation; the mean noise of four records of 1024 narrows that to 1.1 dB (`--records 4`), and of eight to 0.8 dB. A single record of either length therefore cannot show that a step or a tolerance moves the figure by less than 0.5 dB; that needs records of about 16,384 samples or the mean of several records. A rectangular window is no way out for the loops' codes: on the CI record at tt (clean-clone CI of d59b9cf, 47.41 dB with Blackman-Harris) it read 31.8 dB, because the codes carry strong content far above the band, 16 to 17 dB over first-order shaping from bin 80 up, whose slow sidelobes fall into the band. That record also holds H3 at -49.9 dBc, which alone limits it to about 50 dB, and does not scatter with the record as noise does. Records at 20 ps and 10 ps with 1024 and 2048 samples, and at a relative tolerance of 1e-4, were started beside the CIs and stopped unfinished; none is reported.

## Power-down current with VDDA above VDDD
With VDDA and VDDD each at both ends of their range, the powerdown bench at ff_hot (`signoff sim ... powerdown --corner ff_hot`, window 150 to 250 ns) read 24.0 uA at VDDA 1.32 V and VDDD 1.08 V against the 2 uA limit, and 0.69 to 1.86 uA at the other three pairs. PD entered the loops at the VDDD level and drove VDDA-side PMOS switches and inverters, which a high of 1.08 V leaves 0.24 V short of off. A level shifter (`pd_shifter`, inside `loops`) now brings PD into the VDDA domain, and that alone gave 5.63 uA, 5.47 uA of it on VDDA.

The rest came from the code pins. In power-down the logic holds code 64, so code6 stood at 1.08 V on the gate of the 8 um bs switch of the DAC's top bit, while bs is pulled to VDDA there, and the bit's ground switch was on. The same run with the co-simulated logic's outputs at the VDDA level read 1.75 uA on VDDA. The inverters that drive the ground switches are now NAND gates with pdb, so every ground switch is off in power-down whatever the code pins carry. The bench then read 1.49, 1.53, 1.92 and 1.95 uA at VDDA and VDDD of 1.08 and 1.08, 1.08 and 1.32, 1.32 and 1.08, and 1.32 and 1.32 V.

The last figure was 1.86 uA before the change. PD now reaches the monostables about 0.4 ns after the pin, and the edge that the bench catches in flight at entry leaves the line as a second short pulse, so X ends 20 mV lower (0.419 V against 0.439 V at 64 ns). X then recovers through R C (40 ns), and the comparator pair's leakage follows it, so the window averages more of that decay. Over the last 25 ns of the window VDDA read 1.659 uA against 1.664 uA before.

## Wake-up soon after power-up
The datasheet asked only that PD be high while the supplies, IBIAS, VTHR and CLK come up. The `powerup` bench ramps VDDA, VDDD, IBIAS, VTHR and the inputs (+50 % of full scale) from zero in 1 ns with no initial condition, with PD high at the VDDD level from the start, and releases PD a hold time after the ramp. With 100 ns of hold at ss_cold (`signoff sim ... powerup --corner ss_cold --at hold=...`) DVALID rose 166.4 ns after the release, but the SAR froze code 1 against 49 after a settled power-down (wakeup bench, clean-clone CI of 4210b09), and the first eight N-side pulses after DVALID missed their settled duty by 16.1 % of span against the 2 % of the wake-up row. The sink gate line stood 293 mV below its value at the end of the run when PD fell, because only the 10 uA of IBIAS charges its 20 kOhm and 4 pF and the sink and mirror gates. Once charged it stays biased through every later power-down, so the wake-up benches, which start from a power-down operating point, never saw it.

| Hold at the corner | Gate line short at release | Frozen code (settled wake-up) | Settling (% of span) |
|---|---|---|---|
| 100 ns, ss_cold | 293 mV | 1 (49) | 16.05 |
| 700 ns, ss_cold | 12.4 mV | 45 (49) | 0.45 |
| 1 us, ss_cold | 1.4 mV | 49 (49) | 0.11 |
| 1.5 us, ss_cold | -0.8 mV | 49 (49) | 0.07 |
| 700 ns, tt | 9.7 mV | 105 (105) | 0.20 |
| 1 us, tt | 2.7 mV | 105 (105) | 0.07 |
| 700 ns, ff_hot | 7.8 mV | 113 (114) | 0.04 |
| 1 us, ff_hot | -0.1 mV | 113 (114) | 0.08 |

The datasheet now asks for PD to stay high 1 us after VDDA, VDDD and IBIAS are up, and the bench holds that time at every corner. The circuit is unchanged. The run takes about 650 s of CPU at ss_cold, of which the hold with the step limit released costs about 250 s.
