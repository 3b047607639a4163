# Pembroke-Pulse datasheet

Pembroke-Pulse converts a pseudo-differential input of 0.6 Vpp differential full scale at 500 MS/s into a 5-bit two's complement code per sample. The code is the number of delay-line tap edges that the P loop made in the last sample period minus those of the N loop, so it spans -15 to +15 and its mean over many samples is 15 Ts times the P minus N pulse rate. The useful band is 10 MHz (oversampling ratio 25), and the noise and distortion are shaped by the PFM loops and the first difference.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VINP, VINN | input | 0.30 to 0.60 V | input, 0.45 V common mode, +-0.15 V a side at full scale |
| VTHR | input | 0.3 V | comparator threshold, gate load only |
| IBIAS | input | 10 uA into the pin | bias reference, flowing in power-down too |
| CLK | input | VDDD | 500 MHz sample clock |
| PD | input | VDDD | 1 = power-down, asynchronous |
| DOUT[4:0] | output | VDDD | output code, two's complement, -15 to +15 |
| DVALID | output | VDDD | 1 once the code is valid after release |
| VDDA | supply | 1.2 V +-10 % | loops, bias and replica |
| VDDD | supply | 1.2 V +-10 % | clock gate, reset release and output isolation, and through the header the samplers and logic |
| VSS | ground | | the only ground, the substrate is tied once |

## Operation

While PD is low, each loop fires whenever its X node is above VTHR and its line is idle. The mean duty of each side is D = (Vin - <Vx>) / (R I), which rests at 25.2 to 28.5 % and swings by 23.4 to 26.3 % at full scale over the corners, so the gain of DOUT moves by as much (12 %). DOUT is registered on the rising edge of CLK, three cycles after the sampler edge that closes the counted period.

PD must be high while VDDA, VDDD, IBIAS, VTHR and CLK come up, because the logic is only reset by PD. After VDDA, VDDD and IBIAS are up, keep PD high for at least 1 us, because the sink gate line is charged by IBIAS alone. Released 1 us after a 1 ns ramp of the supplies, IBIAS, VTHR and the inputs, the SAR froze the code that it finds after a settled power-down at tt and ss_cold and one code below it at ff_hot. Released after 100 ns at ss_cold, it froze code 1 against 49, and the first eight N-side pulses after DVALID missed their settled duty by 16 % of span (`powerup` bench). When PD falls, the header brings up VDDD_SW, the always-on domain releases the logic's reset on the 16th clock edge, and the logic calibrates T_p to one clock period with a 7-bit SAR on the starving DAC (8 cycles a bit, so that the bias lines settle between trials). The code is then frozen until the next power-down. DVALID rises 68 cycles after the reset release, 84 cycles (168 ns) after PD falls, which covers calibration, the settling of the loops at full scale and the pipeline.

PD reaches the loops and the bias through a level shifter into the VDDA domain, so VDDA and VDDD may each lie anywhere in their range, either one above the other. When PD rises, the header opens VDDD_SW, the clock gate stops CLK at the pin, the comparator tails, dump paths and starving DAC are cut, and every delay-line stage drives its tap to a rail. DOUT and DVALID are held low on VDDD. IBIAS keeps flowing into its diode, so the sink gate line stays biased and a later wake-up does not wait for it.

## Blocks

| Block | Ports | Contents |
|---|---|---|
| `frontend` | vin x vss | rppd R of 4 kOhm and cap_cmim C of 10 pF |
| `comparator` | x vthr trig bp pd vdda vss | PMOS pair with a 360 uA tail and diode loads, four resistor-loaded current-mode stages (the first an NMOS pair on the loads' level, the last two with a lead network), mirror output stage and inverter, 0.25 to 0.56 ns each way |
| `monostable` | trig o15 lin pulse pd vdda vss | lockout (idle = T XNOR o15), toggle flip-flop reset in PD, line driver, pulse = T XOR o15 |
| `delayline` | in o1..o15 bs bsp vdda vss | 15 stages starved on both sides, each tap buffered by one isolation inverter |
| `sink` | x pulse ng nd pd vdda vss | 26/2 um NMOS sink steered between X and a dump node held near X by a follower, whose drain switch opens in PD |
| `bias` | ibias ng bp bs bsp nd code0..6 pd vdda vss | IBIAS diode and gate-line filter, comparator tail line, dump follower gate, one steered 7-bit starving DAC, whose ground switches are held off in PD whatever the code pins' level, and one pair of bias diodes for the P, N and replica lines |
| `pd_shifter` | pd pda vddd vdda vss | inverter on VDDD and a cross-coupled latch on VDDA, which draws no current in either state at any pair of supply levels, buffered into the PD gates of both loops and the bias |
| `replica` | clk en lin o1..o15 early vddd_sw vdda vss | clock gate closed after calibration; counter that launches a rising edge into a third delay line once in three cycles; arbiter between o15 (through two buffers) and the next counter output (through an RC low-pass and a buffer), captured half a period later; taps 1 to 14 loaded as a sampler loads a loop tap (`tapload`: the flip-flop's D input pair and the 4.5 fF tap wire) |
| `sampler` | t1..t15 q1..q15 clk vddd_sw vss | 15 kit flip-flops on VDDD_SW |
| `power` | pd clk clk_g rst_n ld0..4 ldv dout0..4 dvalid vddd vddd_sw vss | hv PMOS header, NAND clock gate, 16-edge reset release, output isolation; the header and clock gates are its part `power_switch` |

The three lines share their bias lines, and each of their taps carries the same load, so the replica's delay at the calibrated code is the loops' delay up to the mismatch of their own stages. A tap's load reaches the line through its isolation inverter's gate-drain capacitance: loops whose taps were left open ran 5 % slower than those with their samplers. The levels `loop`, `loops` and `core` join the blocks (`loops` holds the level shifter), and the logic (`rtl/pfm_logic.sv`) runs beside them in the benches through ngspice's d_cosim with Icarus.

## Specification and results

The limits are those of the specification. Figures come from the transistor-level schematic (junction areas and estimated wire loads, no layout), and the run that made each is named. Rows that need the real-number model or the layout are not yet measured.

This table was generated by `tools/results_table.py` from the clean-clone CI run of commit 58848fa on 2026-12-23 (`signoff run signoff/pembroke_pulse.toml`, spec check 2,571 s on 8 cores, nothing else running). The statuses follow the open list of the commit that carries the table. Every figure is from the transistor schematic with junction areas and estimated wire loads, since no layout is drawn yet, and names the corner of its worst value. Rows with mismatch samples ran five samples at each corner they list. The duty at rest and its swing in the operation section come from the `dc_levels` runs of the same CI: each side's duty at zero input read 25.15 and 25.16 % at ss_cold, 26.51 % at tt and 28.51 % at ff_hot, and the P minus N duty at +-90 % of full scale +-42.10, +-44.19 and +-47.30 %, which is a swing of 23.4, 24.5 and 26.3 % a side at full scale.

The loop benches that need a starving code (`dc_levels`, `offset`, `sndr_tran`) find it with a trim search of the replica in the same ngspice run: the SAR's algorithm with alter, with both loops converting the bench's input from the release on and the replica on VDDD_SW behind the power block's header, as in the macro. These runs hold the power block's supply switch and clock gates alone, since its reset counter and output isolation drive only the logic and the pins, which they leave open. The DC level runs start active from their operating point, which with the switch alone did not converge at ss_cold, so one op-only run a corner with the whole block finds it, and its node voltages seed the level runs as a nodeset. The `sndr_tran` record of the row `sndr_transistor_typical` runs inside `dc_levels` at tt, the sign-off's first run, so that the longest single run starts first. The row `trim_against_calibration` runs the search beside the co-simulated SAR of the wake-up bench at every corner, and both ended on the same code (105, 49 and 114 at tt, ss_cold and ff_hot). Each DC level is a run of its own that starts with the loops idle at the found code, steps to its level, settles for 32 cycles and is measured over the next 200. The level runs, the trim search and the record take a 50 ps largest step. Against 20 ps, the level runs' linearity read 0.02 % of span high at tt and ff_hot, and their duty differences lay within 0.11 % of span (`doc/failures.md`, level runs at a 100 ps step).

| Row | Result | Status |
|---|---|---|
| sndr | there is no [[bench]] named model_sndr yet | open, in signoff/pending |
| sndr_typical | not measured: there is no [[bench]] named model_sndr yet | stretch, gates nothing |
| linearity_typical | 0.078 % of span (at most 1.5) at tt | pass |
| linearity | 0.1333 % of span (at most 1.5) at ff_hot; 3 values from 0.045 to 0.1333 | pass |
| conversion_typical | 0 LSB (at most 0.1) at tt | pass |
| conversion | 0 LSB (at most 0.1) at tt; 3 values from 0 to 0 | pass |
| offset | measured on the schematic: -0.0968255 % of span (no limit) at tt sample 1; 5 values from -1.5201 to 0.24418 | stretch, gates nothing |
| noise | 26.653 nV/rtHz (at most 30) at ff_hot; 3 values from 25.098 to 26.653 | pass |
| noise_stretch | missed on the schematic: 26.653 nV/rtHz (at most 20) at ff_hot; 3 values from 25.098 to 26.653, 3 outside | stretch, gates nothing |
| wakeup_valid | 167.443 ns (at most 200) at ss_cold; 3 values from 167.12 to 167.44 | pass |
| wakeup_settling | 0.039032 % of span (at most 2) at ff_hot; 3 values from 0.026534 to 0.039032 | pass |
| powerdown_current | 1.95385 uA (at most 2) at ff_hot vdd=1.32 vddd=1.32; 4 values from 1.4853 to 1.9539 | pass |
| active_power | 3.11153 mW (at most 3.2) at tt | pass |
| model_agreement | 3 of 3 runs gave no value: at tt, no line 'model_error_pct = number' was printed (only: vinp_m90_v, vinn_m90_v, level_step_m90_ns, settle_cycles_m90, window_cycles_m90, window_start_m90_ns, window_end_m90_ns, duty_p_m90_pct and 101 more) | open, in signoff/pending |
| logic_bench | there is no [[bench]] named logic yet | open, in signoff/pending |
| logic_reset | there is no [[bench]] named logic yet | open, in signoff/pending |
| flow_setup_slack | there is no [[bench]] named flow yet | open, in signoff/pending |
| flow_hold_slack | there is no [[bench]] named flow yet | open, in signoff/pending |
| flow_violations | there is no [[bench]] named flow yet | open, in signoff/pending |

The project's own rows hold the block checks and the cases of the design review:

| Row | Result | Status |
|---|---|---|
| sndr_transistor_typical | 52.36 dB (at least 47) at tt | pass |
| lockout_slack | 0.693101 ns (at least 0.3) at ss_cold sample 4; 15 values from 0.6931 to 0.97627 | pass |
| first_codes_full_pos | 0.0471939 LSB (at most 2) at ss_cold | pass |
| first_codes_full_neg | 0.577806 LSB (at most 2) at ss_cold | pass |
| valid_full_pos | 167.573 ns (at most 200) at ss_cold | pass |
| valid_full_neg | 167.602 ns (at most 200) at ss_cold | pass |
| calibrated_width_drift | 0.0509496 % (at most 1) at ff_hot; 3 values from 0.018699 to 0.05095 | pass |
| replica_early_fastest | 1 (at least 1) at tt duty=0.45; 6 values from 1 to 1 | pass |
| replica_late_slowest | 1 (at least 1) at tt duty=0.45; 6 values from 1 to 1 | pass |
| gate_line_step | 0.7695 mV (at most 1) at ss_cold; 3 values from 0.4417 to 0.7695 | pass |
| powerdown_from_conversion | 1 (at least 1) at ff_hot | pass |
| ibias_pin | 0.878126 V (at least 0.1) at ff_hot | pass |
| outputs_held_low | 1.47216e-05 V (at most 0.1) at ff_hot | pass |
| header_off_leakage | 0.1949774 uA (at most 0.4) at ff_hot | pass |
| power_sequence | 1 (at least 1) at tt; 3 values from 1 to 1 | pass |
| clock_gated | 1 (at least 1) at tt; 3 values from 1 to 1 | pass |
| samplers_capture | 1 (at least 1) at tt; 3 values from 1 to 1 | pass |
| powerup_valid | 166.447 ns (at most 200) at ss_cold; 3 values from 166.16 to 166.45 | pass |
| powerup_settling | 0.106071 % of span (at most 2) at ss_cold; 3 values from 0.067111 to 0.10607 | pass |
| pd_shifter_current | 27.08703 nA (at most 50) at ff_hot vdd=1.32 vddd=1.32; 4 values from 22.057 to 27.087 | pass |
| pd_shifter_delay | 0.72598 ns (at most 1) at ss_cold vdd=1.08 vddd=1.08; 12 values from 0.35987 to 0.72598 | pass |
| pd_shifter_levels | 0.5305823 mV (at most 10) at tt vdd=1.08 vddd=1.32; 12 values from 0 to 0.53058 | pass |
| sink_charge_match | 1.909086 % (at most 2) at ss_cold sample 2; 15 values from 0.51148 to 1.9091 | pass |
| refires | 0 (at most 0) at tt; 3 values from 0 to 0 | pass |
| rate_linearity | 0.1366 % of span (at most 1.5) at ff_hot; 3 values from 0.0273 to 0.1366 | pass |
| comparator_rise_2 | 0.4818 ns (at most 0.7) at ff_hot sample 5; 15 values from 0.32523 to 0.4818 | pass |
| comparator_rise_7p5 | 0.37003 ns (at most 0.7) at ss_cold sample 5; 15 values from 0.17872 to 0.37003 | pass |
| comparator_fall_7p5 | 0.38604 ns (at most 0.7) at ss_cold sample 3; 15 values from 0.30569 to 0.38604 | pass |
| comparator_fall_15 | 0.53382 ns (at most 0.7) at ss_cold sample 5; 15 values from 0.40964 to 0.53382 | pass |
| comparator_tail | 399.055 uA (at least 324, at most 396) at ff_hot sample 1; 15 values from 323.76 to 399.06, 2 outside | open, in signoff/pending |
| monostable_rest | 1 (at least 1) at tt; 3 values from 1 to 1 | pass |
| monostable_one_pulse | 1 (at least 1) at tt; 3 values from 1 to 1 | pass |
| monostable_no_extra_pulse | 1 (at most 1) at tt; 3 values from 1 to 1 | pass |
| monostable_taps_min | 15 (at least 15) at tt; 3 values from 15 to 15 | pass |
| monostable_taps_max | 15 (at most 15) at tt; 3 values from 15 to 15 | pass |
| monostable_refire | 3 (at least 2) at ss_cold; 3 values from 3 to 5 | pass |
| sink_charge | 2.72571 % (at most 1) at ff_hot; 3 values from 0.96536 to 2.7257, 2 outside | open, in signoff/pending |
| sink_charge_isolated | 0.374215 % (at most 1) at ff_hot; 3 values from 0.30543 to 0.37422 | pass |
| rppd_noise | 1 (at least 0.9, at most 1.1) at tt; 3 values from 1 to 1 | pass |
| calibrated_pulse | 1.00285 (at least 1, at most 1.05) at tt; 3 values from 1.0029 to 1.0386 | pass |
| switched_rail | 6.22939 ns (at most 20) at ss_cold; 3 values from 2.5205 to 6.2294 | pass |
| reset_after_rail | 25.4694 ns (at least 0) at ss_cold; 3 values from 25.469 to 28.707 | pass |
| trim_against_calibration | 0 % of Ts (at most 0.5) at tt; 3 values from 0 to 0 | pass |
| calibrated_width_p | 1.06237 (at least 0.98, at most 1.05) at ss_cold sample 1; 15 values from 0.98484 to 1.0624, 2 outside | open, in signoff/pending |
| calibrated_width_n | 1.06948 (at least 0.98, at most 1.05) at ss_cold sample 1; 15 values from 0.98534 to 1.0695, 2 outside | open, in signoff/pending |
