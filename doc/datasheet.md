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

While PD is low, each loop fires whenever its X node is above VTHR and its line is idle. The mean duty of each side is D = (Vin - <Vx>) / (R I), which rests near 25 % and swings by 25 % at full scale. DOUT is registered on the rising edge of CLK, three cycles after the sampler edge that closes the counted period.

PD must be high while VDDA, VDDD, IBIAS, VTHR and CLK come up, because the logic is only reset by PD. When PD falls, the header brings up VDDD_SW, the always-on domain releases the logic's reset on the 16th clock edge, and the logic calibrates T_p to one clock period with a 7-bit SAR on the starving DAC (8 cycles a bit, so that the bias lines settle between trials). The code is then frozen until the next power-down. DVALID rises 68 cycles after the reset release, 84 cycles (168 ns) after PD falls, which covers calibration, the settling of the loops at full scale and the pipeline.

When PD rises, the header opens VDDD_SW, the clock gate stops CLK at the pin, the comparator tails, dump paths and starving DAC are cut, and every delay-line stage drives its tap to a rail. DOUT and DVALID are held low on VDDD. IBIAS keeps flowing into its diode, so the sink gate line stays biased and the wake-up does not wait for it.

## Blocks

| Block | Ports | Contents |
|---|---|---|
| `frontend` | vin x vss | rppd R of 4 kOhm and cap_cmim C of 10 pF |
| `comparator` | x vthr trig bp pd vdda vss | PMOS pair with a 360 uA tail and diode loads, four resistor-loaded current-mode stages (the first an NMOS pair on the loads' level, the last two with a lead network), mirror output stage and inverter, 0.25 to 0.56 ns each way |
| `monostable` | trig o15 lin pulse pd vdda vss | lockout (idle = T XNOR o15), toggle flip-flop reset in PD, line driver, pulse = T XOR o15 |
| `delayline` | in o1..o15 bs bsp vdda vss | 15 stages starved on both sides, each tap buffered by one isolation inverter |
| `sink` | x pulse ng nd pd vdda vss | 26/2 um NMOS sink steered between X and a dump node held near X by a follower, whose drain switch opens in PD |
| `bias` | ibias ng bp bs bsp nd code0..6 pd vdda vss | IBIAS diode and gate-line filter, comparator tail line, dump follower gate, one steered 7-bit starving DAC and one pair of bias diodes for the P, N and replica lines |
| `replica` | clk en lin o1..o15 early vddd_sw vdda vss | clock gate closed after calibration; counter that launches a rising edge into a third delay line once in three cycles; arbiter between o15 (through two buffers) and the next counter output (through an RC low-pass and a buffer), captured half a period later; taps 1 to 14 loaded as a sampler loads a loop tap (`tapload`: the flip-flop's D input pair and the 4.5 fF tap wire) |
| `sampler` | t1..t15 q1..q15 clk vddd_sw vss | 15 kit flip-flops on VDDD_SW |
| `power` | pd clk clk_g rst_n ld0..4 ldv dout0..4 dvalid vddd vddd_sw vss | hv PMOS header, NAND clock gate, 16-edge reset release, output isolation |

The three lines share their bias lines, and each of their taps carries the same load, so the replica's delay at the calibrated code is the loops' delay up to the mismatch of their own stages. A tap's load reaches the line through its isolation inverter's gate-drain capacitance: loops whose taps were left open ran 5 % slower than those with their samplers. The levels `loop`, `loops` and `core` join the blocks, and the logic (`rtl/pfm_logic.sv`) runs beside them in the benches through ngspice's d_cosim with Icarus.

## Specification and results

The limits are those of the specification. Figures come from the transistor-level schematic (junction areas and estimated wire loads, no layout), and the run that made each is named. Rows that need the real-number model or the layout are not yet measured.

This table was generated by `tools/results_table.py` from `signoff run signoff/pembroke_pulse.toml` on 2026-12-20 at commit 13f18ff (spec check 4,478 s on 8 cores, with other runs beside it for part of the time). The statuses follow the open list of the commit that carries the table. Every figure is from the transistor schematic with junction areas and estimated wire loads, since no layout is drawn yet, and names the corner of its worst value. Rows with mismatch samples ran five samples at tt in that run; the comparator and sink-matching rows now run five samples at every corner, which in `signoff sim` at the same commit, and again in the CI run of 72d0bf7, gave 0.51 to 0.68 ns for the slowest delay (ss_cold), 320 to 394 uA for the tail (two ss_cold samples below 324 uA) and at most 1.99 % for the sink charge match.

| Row | Result | Status |
|---|---|---|
| sndr | there is no [[bench]] named model_sndr yet | open, in signoff/pending |
| sndr_typical | not measured: there is no [[bench]] named model_sndr yet | stretch, gates nothing |
| linearity_typical | 0.5097 % of span (at most 1.5) at tt | pass |
| linearity | 0.8447 % of span (at most 1.5) at ff_hot; 3 values from 0.1089 to 0.8447 | pass |
| conversion_typical | 0 LSB (at most 0.1) at tt | pass |
| conversion | 0 LSB (at most 0.1) at tt; 3 values from 0 to 0 | pass |
| offset | measured on the schematic: -0.6539 % of span (no limit) at tt sample 1; 5 values from -2.97 to 2.0576 | stretch, gates nothing |
| noise | 49.372 nV/rtHz (at most 30) at ff_hot; 3 values from 46.519 to 49.372, 3 outside | open, in signoff/pending |
| noise_stretch | missed on the schematic: 49.372 nV/rtHz (at most 20) at ff_hot; 3 values from 46.519 to 49.372, 3 outside | stretch, gates nothing |
| wakeup_valid | 167.3 ns (at most 200) at ss_cold; 3 values from 167.19 to 167.3 | pass |
| wakeup_settling | 0.0581893 % of span (at most 2) at ss_cold; 3 values from 0.010353 to 0.058189 | pass |
| powerdown_current | 1.86553 uA (at most 2) at ff_hot | pass |
| active_power | 3.18458 mW (at most 3.2) at tt | pass |
| model_agreement | 3 of 3 runs gave no value: at tt, no line 'model_error_pct = number' was printed (only: vinp_m90_v, vinn_m90_v, duty_p_m90_pct, duty_n_m90_pct, duty_diff_m90_pct, rate_diff_m90_pct, tp_ratio_p_m90, tp_ratio_n_m90 and 60 more) | open, in signoff/pending |
| logic_bench | there is no [[bench]] named logic yet | open, in signoff/pending |
| logic_reset | there is no [[bench]] named logic yet | open, in signoff/pending |
| flow_setup_slack | there is no [[bench]] named flow yet | open, in signoff/pending |
| flow_hold_slack | there is no [[bench]] named flow yet | open, in signoff/pending |
| flow_violations | there is no [[bench]] named flow yet | open, in signoff/pending |

The project's own rows hold the block checks and the cases of the design review:

| Row | Result | Status |
|---|---|---|
| first_codes_full_pos | 0.153061 LSB (at most 2) at ss_cold | pass |
| first_codes_full_neg | 0.153061 LSB (at most 2) at ss_cold | pass |
| valid_full_pos | 167.402 ns (at most 200) at ss_cold | pass |
| valid_full_neg | 167.402 ns (at most 200) at ss_cold | pass |
| sndr_transistor_typical | 46.21 dB (at least 47) at tt | open, in signoff/pending |
| refires | 72 (at most 0) at ss_cold; 3 values from 42 to 72, 3 outside | open, in signoff/pending |
| rate_linearity | 0.9432 % of span (at most 1.5) at ff_hot; 3 values from 0.165 to 0.9432 | pass |
| lockout_slack | -1.4552 ns (at least 0.3) at tt sample 1; 5 values from -1.4552 to 0.4753, 2 outside | open, in signoff/pending |
| comparator_rise_2 | 0.60927 ns (at most 0.7) at tt sample 2; 5 values from 0.51082 to 0.60927 | pass |
| comparator_rise_7p5 | 0.37276 ns (at most 0.7) at tt sample 2; 5 values from 0.31497 to 0.37276 | pass |
| comparator_fall_7p5 | 0.40725 ns (at most 0.7) at tt sample 2; 5 values from 0.34266 to 0.40725 | pass |
| comparator_fall_15 | 0.48581 ns (at most 0.7) at tt sample 2; 5 values from 0.44132 to 0.48581 | pass |
| comparator_tail | 372.683 uA (at least 324, at most 396) at tt sample 1; 5 values from 354.8 to 372.68 | pass |
| monostable_rest | 1 (at least 1) at tt; 3 values from 1 to 1 | pass |
| monostable_one_pulse | 1 (at least 1) at tt; 3 values from 1 to 1 | pass |
| monostable_no_extra_pulse | 1 (at most 1) at tt; 3 values from 1 to 1 | pass |
| monostable_taps_min | 15 (at least 15) at tt; 3 values from 15 to 15 | pass |
| monostable_taps_max | 15 (at most 15) at tt; 3 values from 15 to 15 | pass |
| monostable_refire | 3 (at least 2) at ss_cold; 3 values from 3 to 5 | pass |
| sink_charge | 2.72592 % (at most 1) at ff_hot; 3 values from 0.96509 to 2.7259, 2 outside | open, in signoff/pending |
| sink_charge_isolated | 0.376828 % (at most 1) at ff_hot; 3 values from 0.30678 to 0.37683 | pass |
| rppd_noise | 1 (at least 0.9, at most 1.1) at tt; 3 values from 1 to 1 | pass |
| calibrated_pulse | 0.9667167 (at least 1, at most 1.05) at ff_hot; 3 values from 0.96672 to 0.97193, 3 outside | open, in signoff/pending |
| switched_rail | 6.27115 ns (at most 20) at ss_cold; 3 values from 2.5621 to 6.2711 | pass |
| reset_after_rail | 25.314 ns (at least 0) at ss_cold; 3 values from 25.314 to 28.692 | pass |
| calibrated_width_p | 0.9495837 (at least 0.98, at most 1.05) at tt sample 1; 5 values from 0.94958 to 0.99277, 1 outside | open, in signoff/pending |
| calibrated_width_n | 0.9455358 (at least 0.98, at most 1.05) at tt sample 1; 5 values from 0.94554 to 0.98913, 3 outside | open, in signoff/pending |
| calibrated_width_drift | 0.5839685 % (at most 1) at tt; 3 values from 0.49562 to 0.58397 | pass |
| replica_early_fastest | 1 (at least 1) at tt duty=0.45; 6 values from 1 to 1 | pass |
| replica_late_slowest | 1 (at least 1) at tt duty=0.45; 6 values from 1 to 1 | pass |
| gate_line_step | 1.5912 mV (at most 1) at ss_cold; 3 values from 0.6808 to 1.5912, 1 outside | open, in signoff/pending |
| powerdown_from_conversion | 1 (at least 1) at ff_hot | pass |
| ibias_pin | 0.878035 V (at least 0.1) at ff_hot | pass |
| outputs_held_low | 1.09478e-05 V (at most 0.1) at ff_hot | pass |
| header_off_leakage | 0.1949774 uA (at most 0.4) at ff_hot | pass |
| power_sequence | 1 (at least 1) at tt; 3 values from 1 to 1 | pass |
| clock_gated | 1 (at least 1) at tt; 3 values from 1 to 1 | pass |
| samplers_capture | 1 (at least 1) at tt; 3 values from 1 to 1 | pass |
| sink_charge_match | 1.669346 % (at most 2) at tt sample 5; 5 values from 0.05094 to 1.6693 | pass |
