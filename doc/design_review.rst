Design review
=============

The plan of the converter was read by reviewers who had no part in it, and each fault they could show with a failing case was fixed in the plan before any circuit was drawn. A second reading of the plan added the cases marked S1 to S3, a reading of the first circuit with its CI waveforms added V1 to V6 and W1 to W5, a reading of the corner and mismatch work added L1 to L8 and M1 to M5, and a power-down run at both supplies' ends and a power-up run added P1 and P2. The table gives each case, its severity, the fix or the reason for none, and the test or run that covers it. Rows marked *open* are not yet covered and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - SNDR falls from 58 dB at T_p = Ts to 46..47 dB at 1.4 Ts, and an uncalibrated line spans more than that over the corners.
     - high
     - T_p is calibrated to Ts at every wake-up by a replica line, a phase flip-flop and a 7-bit SAR on the starving DAC.
     - ``wakeup`` prints ``tp_ratio`` at every corner (row ``calibrated_pulse``). The SNDR sweep over T_p needs the model (*open*).
   * - R2
     - 30 sampler flip-flops and the logic on a live supply leak several uA at ff_hot, and a latch clock gate on a running clock draws 6..7 uA.
     - high
     - Samplers, replica flip-flop and logic sit on VDDD_SW behind an hv PMOS header. A NAND with PD is the only device on CLK. DOUT and DVALID are isolated on VDDD.
     - ``powerdown`` at ff_hot with CLK running sums VDDA and VDDD (row ``powerdown_current``). The routed logic as kit SPICE waits for the flow (*open*).
   * - R3
     - The comparator noise reaches the input through 1 + jwRC, and ``.noise`` at the loop's DC point never sees the sink on.
     - high
     - Tail of 300 uA. ``noise`` combines three ``.noise`` runs and prints each contribution.
     - ``noise`` at every corner (rows ``noise``, ``rppd_noise``). Model SNDR with and without comparator noise needs the model (*open*).
   * - R4
     - A drain-side switch lets the sink fall into triode between pulses and kick the shared gate line.
     - medium
     - The sink is steered between X and a dump node held near X by a follower, so it stays saturated.
     - ``sink_kick`` pulses both sinks with the bias at the +90 % and -90 % rates (rows ``sink_charge``, ``sink_charge_isolated``).
   * - R5
     - An open IBIAS pin in power-down leaves the pin undefined, and the gate line slews from 0 V at release.
     - high
     - IBIAS flows into its diode in power-down and only VDDA branches are cut. DVALID waits for calibration, settling and the pipeline.
     - ``wakeup_full_pos`` and ``wakeup_full_neg`` at ss_cold compare DOUT over the 16 cycles after DVALID with the settled mean. ``powerdown`` checks the IBIAS pin against VDDA.
   * - R6
     - pulse = in XOR out is always high with 15 inverting taps, so both loops die.
     - medium
     - idle = T XOR tap15 and pulse = T XNOR tap15.
     - ``monostable`` at every corner: pulse low at rest, one pulse and 15 tap toggles per trigger, refiring on a held trigger.
   * - R7
     - 0.3 V peak a side contradicts 0.6 Vpp differential and drives N below VTHR.
     - medium
     - Each input moves +-0.15 V about 0.45 V.
     - Every converter bench prints the input levels it applies (``vinp_v``, ``vinn_v``).
   * - R8
     - Edges in flight at the window ends give up to 0.44 LSB of code error, and 80 cycles at -90 % hold 2.5 pulse periods.
     - medium
     - The conversion window closes at sample instants with no edge in flight. A duty measure with fewer than two whole pulses fails.
     - ``tests/test_pfm_measure.py`` runs synthetic event trains at 50 random phases (error below 0.01 LSB) and a single-pulse train that must fail.
   * - R9
     - Power-up with PD low never resets the logic, so DVALID can read 1 from the first edge.
     - medium
     - PD must be high while supplies, IBIAS, VTHR and CLK come up, and reset is released by the always-on domain.
     - ``make reset-test`` starts with PD high and fails on any unknown output bit from the first edge.
   * - R10
     - CI time has no margin.
     - medium
     - Loop benches carry the isolation inverters and, on each tap, the load of its sampler flip-flop (subcircuit ``tapload``) in place of the flip-flops. ``dc_levels`` and ``sndr_tran`` run both loops with the replica, whose trim search sets the code in the same run, but without the logic. ``offset`` runs both loops with the power block and the logic's calibration.
     - ``dc_levels`` and ``sndr_tran`` print their run times, and CI prints its total.
   * - R11
     - Wires between blocks are never extracted if only leaf blocks are drawn.
     - high
     - The drawn cell will be the core with its wiring, in its own analog configuration.
     - *open*: the core is not drawn yet.
   * - S1
     - Reset released 16 ns after PD falls can run the SAR and DVALID counter on a VDDD_SW rail that needs up to 20 ns.
     - high
     - Reset is released on the 16th clock edge after PD falls (32 ns), and the rail is loaded with its real capacitance in the benches.
     - ``wakeup`` prints the rail-up time and the reset margin (rows ``switched_rail``, ``reset_after_rail``).
   * - S2
     - Taps float in power-down when the starving DAC is cut with an edge in flight, and later draw current at mid-rail.
     - high
     - In power-down ``bs`` goes to VDDA and ``bsp`` to ground, so every starved stage drives its tap to a rail.
     - ``powerdown`` enters power-down from conversion with an edge in flight and measures 100 ns later (rows ``powerdown_current``, ``powerdown_from_conversion``).
   * - S3
     - The samplers and reset release are clocked by clk_g while the routed logic sees a later clock, so hold and removal paths are unconstrained.
     - medium
     - The flow must constrain the sample, ``early`` and ``rst_n`` inputs with minimum and maximum arrival times measured from the sampler, replica and power blocks at each corner, relative to clk_g.
     - *open*: the OpenROAD flow is not built yet.
   * - V1
     - The SAR trims the replica on its own DAC copy while the P and N lines run on another, 2.5..3 % of T_p apart (one sigma), and the replica's last tap lacks the sampler pin and tap wire of a loop's. Five mismatch samples at a fixed code gave 0.979..1.065 Ts on one line.
     - high
     - One steered DAC and one pair of bias diodes drive the P, N and replica lines. The bs and bsp diodes each carry four times a stage's starving current, so the shared lines settle within one replica decision although all three lines kick them. The starving devices are 1 um (NMOS) and 0.8 um (PMOS) long, which puts the line-to-line spread near 0.6 % of Ts one sigma. The replica's last tap carries a sampler flip-flop pin and a 4.5 fF wire, as each loop's does, and the arbiter sees q1 through an RC low-pass and a buffer and o15 through two buffers, which puts its decision point near Ts at every corner.
     - ``offset`` at every corner with five samples: T_p / Ts of P and N after the trim search with both loops converting zero input within 0.98..1.05 (rows ``calibrated_width_p``, ``calibrated_width_n``), and the replica-to-line difference reported (``replica_line_p``, ``replica_line_n``). The replica's taps 1 to 14 carry the load that a sampler puts on a loop tap (subcircuit ``tapload``): with them open, the loop lines ran 5 % faster than the replica and the full macro converted at T_p of 0.94 Ts at tt. The ss_cold samples miss the 1.05 ceiling and are listed in signoff/pending.
   * - V2
     - The phase flip-flop reads a line delay below about 0.5 Ts plus its clock delay as late. The first SAR trial lies only 0.15..0.23 ns above that at ff_hot, so a faster corner, a clock duty under 50 % or mismatch ends the SAR at code 1.
     - high
     - The replica launches a rising edge once in three cycles from a counter flip-flop and samples its last tap with a clock taken from the next counter flip-flop, one period later. Only rising clock edges are used, and delays up to three periods read unambiguously. The code range spans 0.44..2.4 Ts over the corners, the crossed ones included.
     - ``replica_phase`` at every corner with 45 % and 55 % clock duty: code 0 reads early and code 127 reads late (rows ``replica_early_fastest``, ``replica_late_slowest``). The deck depends on ``vdd`` alone, so it also runs at the crossed corners.
   * - V3
     - The pulse width rises from 1.016 to 1.045 Ts between 150 and 400 ns at tt after the code froze. In power-down the sinks and two mirrors on ng sit in triode, and at release they hand about 85 fC to ng, an 18 mV step that decays over hundreds of ns through the 20 kOhm, 4 pF filter and moves the DAC reference.
     - high
     - MOS capacitors at the sinks' length take that charge back as the devices saturate. The sinks' capacitors switch as nd turns the dump follower on, and the mirrors' capacitor switches with PD. The DAC bits are steered rather than switched off, so bpd keeps its charge at every code change.
     - ``gate_line`` at every corner: ng from reset release to 1 us after release within 1 mV of its final value (row ``gate_line_step``). ``calibration_drift`` at every corner: T_p / Ts of P and N at the end of calibration and 1 us later within 1 % (row ``calibrated_width_drift``).
   * - V4
     - The linearity rows judge the duty, while the code is 15 Ts times the pulse rate. T_p / Ts moved from 1.011 at -90 % to 1.029 at +90 % of full scale at ff_hot, which bends the code and not the duty.
     - medium
     - ``dc_levels`` prints T_p / Ts of both sides at each level and the endpoint-fit error of the P minus N pulse rate.
     - ``dc_levels`` at every corner: rate linearity within 1.5 % of span (row ``rate_linearity``).
   * - V5
     - The comparator tail had 10 um fingers and mirrored a single 8 um finger.
     - medium
     - The tail is 72 fingers of 6/1 um and its reference diode four of the same fingers. The 20 uA line is taken from the IBIAS diode by two fingers of the diode's own 2/2 um unit, because one 4 um finger gave 2.17 times the diode current.
     - ``comparator`` at every corner with five samples: tail current within 10 % of 360 uA (row ``comparator_tail``). The planted fault ``tail_reference`` (a five-finger reference, so four fifths of the tail current) no longer fails ``comparator_rise_2`` with the present comparator and stands as a listed miss; the same patch, as the fault ``tail_reference_current``, is aimed at the tail row. The planted fault ``lead_capacitor`` (the lead capacitors of stages c and d drawn a tenth of their size) fails ``comparator_rise_2`` at every corner.
   * - V6
     - The first comparator started the pulse about 2 ns after X crossed VTHR and released its output 1.1 to 2.1 ns after X fell back, so a third of the pulses fired again on a stale trigger and both loops converted a sine at 29 to 33 dB.
     - critical
     - A new comparator: PMOS pair with diode loads and a light cross pair, four resistor-loaded current-mode stages (the first an NMOS pair on the diode loads' level, the last two with a lead network) and a mirror output stage, at 0.25 to 0.56 ns each way.
     - ``comparator`` at every corner with five samples: delay from the sample's own trip point at 2 and 7.5 mV/ns rising and 7.5 and 15 mV/ns falling, at most 0.7 ns (rows ``comparator_rise_2``, ``comparator_rise_7p5``, ``comparator_fall_7p5``, ``comparator_fall_15``). ``dc_levels`` at every corner: no refires (row ``refires``). ``sndr_tran`` inside ``dc_levels`` at tt: at least 47 dB (row ``sndr_transistor_typical``), and ``make sndr-corners`` at every corner with 2048 samples.
   * - W1
     - A delay measured from VTHR fails on the comparator's offset, which the loop does not see, and a refire count of 0 passes at 1 ps of slack.
     - high
     - Each delay is measured from the trip point that the same run finds with a slow ramp, and the lockout slack is a row of its own.
     - ``comparator`` as for V6. ``offset`` at every corner with five samples: after the trim search, both loops step to +90 % of their full scale and the slack from trig falling to the line becoming idle is at least 0.3 ns at every re-arm of 40 cycles (row ``lockout_slack``). ``make crossed`` judges the nominal loops at the crossed corners (row ``crossed_lockout_slack``).
   * - W2
     - A T_p floor of 1.00 Ts fails on the line-to-line mismatch of the starved stages, although the loop converts as well at 0.98 Ts.
     - high
     - The rows after the real calibration hold 0.98 to 1.05 Ts, and the replica-to-line difference is reported on its own.
     - ``offset`` as for V1.
   * - W3
     - The drift of V3 cannot be waited out, because DVALID comes at 167 ns of the 200 ns allowed.
     - high
     - The gate-line charge is cancelled at release (see V3).
     - ``gate_line`` and ``calibration_drift`` as for V3.
   * - W4
     - Shortening the wake-up records would put the settled window on top of the first eight pulses after DVALID.
     - medium
     - The wake-up records keep their length, and the post script fails when the two windows overlap.
     - ``wakeup`` at every corner; unit test of the overlap check.
   * - W5
     - The added sampled rows cannot fit the CI time on long benches.
     - high
     - Sampled rows run on short single-purpose benches (``comparator``, ``offset``, ``sink_match``); one ``offset`` run per sample carries the offset, the calibrated widths and the lockout slack. Widths and crossings are measured inside ngspice; benches that judge widths or the SNDR keep 50 ps steps, while ``active``, ``powerdown`` and the full-scale wake-ups, whose figures are codes and currents, take 100 ps (``conversion`` stopped on a time step too small at ff_hot at 100 ps and keeps 50 ps). The bench clock is a sine into a receiver of kit inverters, which has no breakpoints and saves about a fifth of the time points.
     - The CI log prints each bench's time; the README gives the total.
   * - C1
     - ``dc_levels`` and ``offset`` ran at calibration codes typed in per corner, which are wrong for a mismatch sample or an extracted netlist.
     - medium
     - ``dc_levels``, ``offset`` and ``sndr_tran`` find their code with a trim search of the replica in the same ngspice run, which keeps the mismatch sample (see M2).
     - ``dc_levels``, ``sndr_tran`` and ``offset`` print the code they found.
   * - L1
     - ``dc_levels`` ran the five levels in one transient, the later ones measured 15 cycles after a 1 ns step over 100 cycles, while the specification runs each level separately with 32 cycles of settling and 200 measured.
     - high
     - One trim search a corner at zero input, then each level as a run of its own, side by side: active from its operating point at the found code with both inputs 10 mV below VTHR, so the loops are idle with the bias settled, stepped to the level from 2 to 3 ns, 32 cycles of settling and 200 measured, duty over whole pulses. ``dc_levels`` prints the step time and the cycles of each level.
     - ``dc_levels`` at every corner (rows ``linearity_typical``, ``linearity``, ``rate_linearity``, ``refires``). ``doc/failures.md`` (DC levels in one transient) shows from the tt run that 32 cycles are enough.
   * - L5
     - The whole run took about 470 CPU-minutes, a third of it in ``offset`` with the co-simulated SAR, and extraction, the model's block runs and the flow are still to come.
     - high
     - ``offset`` finds its code by the trim search with both loops converting instead of the co-simulated SAR and power block; one row ties the search to the SAR; the trim circuit of the loop benches holds the power block's supply switch and clock gates (``power_switch``) without its reset counter and output isolation, which cost 30 % of a release's run time and have no path to the loops (the DC level runs start from a nodeset of the whole block's operating point); ``dc_levels`` at tt, the sign-off's first run, starts the ``sndr_tran`` record beside its own runs, the comparator bench's loop shapes run without the idle stretches that its 10 ps step made as costly as the shapes, and the DC level runs took a 100 ps step limit until a level at ss_cold stopped on a time step too small, and are back at 50 ps; CI prints each run's CPU time, from a line that every deck prints through ``tools/run_cpu.py`` and every command bench through ``tools/benchkit.py``.
     - ``make test`` prints the CPU table of every configuration (``tools/cpu_table.py``), and the README records the last one: 310 CPU-minutes and 44.6 minutes of sign-off in the clean-clone CI of 58848fa.
   * - L7
     - ``calibration_drift`` moved from 0.64 % to 0.90 % (limit 1 %) when only the order of the deck's elements changed.
     - medium
     - The clock stops after the calibration and the receiver rests, so the idle stretch between the windows runs with the step limit released. Each line fires four single pulses in each window, measured inside ngspice at a 20 ps limit with trtol 1, where the width error stays the same from pulse to pulse.
     - ``calibration_drift`` at every corner (row ``calibrated_width_drift``). The deck with its P and N instances swapped, and with the sampler loads moved ahead of the bias, read the same drift within 0.0001 % at ff_hot, tt and ss_cold (``doc/failures.md``, drift figure within its own numerical spread).
   * - M1
     - The specification's linearity runs nearly double the simulated cycles of ``dc_levels``, and a drift read from 1.2 us wake-up records would cost more than its own bench.
     - critical
     - The budget is 450 CPU-minutes on the schematic and 560 with everything built; the drift keeps its own bench with the loops quiet between its windows.
     - As L5.
   * - M2
     - A trim search with both inputs below VTHR leaves the shared bs and bsp quieter than during the SAR, and a one-code tie is too loose.
     - high
     - The search runs with both loops converting the bench's input from the release on, as during the SAR, and its replica sits on VDDD_SW behind the power block's header with the samplers' loads, as in the macro (with the replica on VDDD the search ended 4 codes below the SAR at ss_cold). The lockout slack keeps both loops at +90 %.
     - ``wakeup`` at every corner runs the trim search beside the co-simulated SAR at +50 % of full scale: equal codes, or P widths after each within 0.5 % of Ts from 160 to 200 ns (row ``trim_against_calibration``).
   * - P1
     - PD and the code pins reached VDDA-side gates at the VDDD level: 24 uA in power-down at ff_hot, VDDA 1.32 V, VDDD 1.08 V.
     - high
     - ``pd_shifter`` to VDDA; DAC ground switches gated with PD.
     - ``powerdown`` at both supplies' ends, ``pd_shifter`` rows.
   * - P2
     - PD released 100 ns after power-up at ss_cold left the gate line 293 mV low, the SAR froze code 1 and settling missed by 16 % of span.
     - high
     - The datasheet asks for PD high 1 us after power-up.
     - ``powerup`` at every corner.
