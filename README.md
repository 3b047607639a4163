# Pembroke-Pulse

Pembroke-Pulse is a pseudo-differential pulse frequency modulation (PFM) ADC hard macro on IHP SG13G2 at 1.2 V. It converts a 0.6 Vpp differential input at 500 MS/s for the line receiver of a wired home-network transceiver, with 47 dB SNDR in a 10 MHz band as its target at every corner. Between bursts it powers down to leakage, and it wakes up in a defined time.

Each side is one PFM loop. The input drives an rppd resistor into a cap_cmim capacitor at node X. While X is above VTHR and the line is idle, a continuous-time comparator makes the monostable toggle a level T into a 15-tap starved delay line, and while that edge is in flight a steered NMOS sink takes a fixed charge off X. The 15 taps are sampled at 500 MHz, the logic counts the edges that passed each tap (XOR first difference), and P minus N is the output code. The pulse width T_p is calibrated to the sample period at every wake-up by a replica line, a phase flip-flop and a 7-bit SAR on the starving DAC.

```
 VINP --R--+-- X_P --[comparator]--[monostable]--[15-tap line]--+-- taps_P --[isolation]--> sampler_P --+
           C       +<-- sink_P, steered to X or a dump node <----+                                     |
 VINN --R--+-- X_N ... the same loop on N ...                       taps_N ------------> sampler_N --+--> logic --> DOUT[4:0], DVALID
 CLK --[NAND with PD]--> clk_g --> samplers, replica flip-flop, logic (on VDDD_SW behind a header)    |    (held low in PD)
 IBIAS --> bias: sink gate line, comparator tails, dump follower, 7-bit starving DAC <-- code[6:0] -----+
```

## Results

Every figure below is from the transistor-level schematic with junction areas and estimated wire loads, none from layout, and each names the run that made it. The full table with every corner is written by `signoff run` to `build/signoff/pembroke_pulse/spec/table.md`.

RESULTS_TABLE

## Quick start

You need the tools of the `chip` machine image: ngspice 45, Icarus Verilog, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. The project needs `signoff` to judge its results. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is on the open list in `signoff/pending`.

Set up and run the converter at the typical corner (five DC levels, then a conversion at +50 % of full scale):

```
make setup typical
```

Run the tests (unit tests of the measurement code, the logic's reset test and self-checking bench, and `signoff run` on every configuration in `signoff/`):

```
make test
```

`make test` takes about 30 minutes on 8 cores, because it simulates every bench at every corner.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the levels `loop`, `loops` and `core` |
| `rtl/` | the conversion logic in SystemVerilog and its co-simulation wrapper |
| `benches/` | ngspice decks and the command bench `dc_levels.py`, with their post scripts |
| `tools/` | waveform measurements and deck assembly for command benches |
| `tests/` | unit tests of the measurements, and the logic's Icarus benches |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | datasheet, design review table and design failures |

## Open items

The real-number model, the SNDR rows that need it, the OpenROAD flow of the logic, the drawn core and the planted faults are not built yet. Each stands in `signoff/pending` with its reason, and CI prints that list.
