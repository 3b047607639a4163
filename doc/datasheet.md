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

PD must be high while VDDA, VDDD, IBIAS, VTHR and CLK come up, because the logic is only reset by PD. When PD falls, the header brings up VDDD_SW, the always-on domain releases the logic's reset on the 16th clock edge, and the logic calibrates T_p to one clock period with a 7-bit SAR on the starving DAC (4 cycles a bit). The code is then frozen until the next power-down. DVALID rises 56 cycles after the reset release, 72 cycles (144 ns) after PD falls, which covers calibration, the settling of the loops at full scale and the pipeline.

When PD rises, the header opens VDDD_SW, the clock gate stops CLK at the pin, the comparator tails, dump paths and starving DAC are cut, and every delay-line stage drives its tap to a rail. DOUT and DVALID are held low on VDDD. IBIAS keeps flowing into its diode, so the sink gate line stays biased and the wake-up does not wait for it.

## Specification and results

The limits are those of the specification. Figures come from the transistor-level schematic (junction areas and estimated wire loads, no layout), and the run that made each is named. Rows that need the real-number model or the layout are not yet measured.

DATASHEET_TABLE
