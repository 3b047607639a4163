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
| `comparator` | x vthr trig bp pd vdda vss | PMOS pair with 300 uA tail, NMOS mirror load, NMOS gain stage, inverter and NOR with PD |
| `monostable` | trig o15 lin pulse pd vdda vss | lockout (idle = T XNOR o15), toggle flip-flop reset in PD, line driver, pulse = T XOR o15 |
| `delayline` | in o1..o15 bs bsp vdda vss | 15 stages starved on both sides, each tap buffered by one isolation inverter |
| `sink` | x pulse ng nd pd vdda vss | 26/2 um NMOS sink steered between X and a dump node held near X by a follower, whose drain switch opens in PD |
| `bias` | ibias ng bp bs bsp bsr bspr nd code0..6 pd vdda vss | IBIAS diode and gate-line filter, comparator tail line, dump follower gate, two equal 7-bit starving DACs (loops and replica) |
| `replica` | clk en lin o15 early vddd_sw vdda vss | clock enable into a third delay line, phase flip-flop on a delayed clock |
| `sampler` | t1..t15 q1..q15 clk vddd_sw vss | 15 kit flip-flops on VDDD_SW |
| `power` | pd clk clk_g rst_n ld0..4 ldv dout0..4 dvalid vddd vddd_sw vss | hv PMOS header, NAND clock gate, 16-edge reset release, output isolation |

The replica line has its own DAC so that the loops' edges cannot move its delay during calibration. The levels `loop`, `loops` and `core` join the blocks, and the logic (`rtl/pfm_logic.sv`) runs beside them in the benches through ngspice's d_cosim with Icarus.

## Specification and results

The limits are those of the specification. Figures come from the transistor-level schematic (junction areas and estimated wire loads, no layout), and the run that made each is named. Rows that need the real-number model or the layout are not yet measured.

DATASHEET_TABLE
