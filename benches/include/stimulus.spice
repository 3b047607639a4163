* Bench sources for the macro pins
* VINP and VINN come from .param vinp and vinn in the deck, through 50 ohm.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* IBIAS as 10 uA in parallel with 1 MOhm, from its own supply so that it is not counted as VDDA current
vbiassup biassup 0 {vdd}
ibias biassup ibias 10u
ribias biassup ibias 1meg

* VTHR through 1 kOhm
vthr vthr0 0 0.3
rthr vthr0 vthr 1k

vinp vinp0 0 {vinp}
rinp vinp0 vinp 50
vinn vinn0 0 {vinn}
rinn vinn0 vinn 50

* 500 MHz clock: a sine through 50 ohm into a two-inverter receiver on its own supply
* A pulse source's corners are breakpoints, after each of which the simulator restarts with a
* small step, and they cost a fifth of the time points of the loop benches. The sine has none,
* and the receiver still gives the clock pin real edges (85 ps, first rising edge near 1 ns).
vclksup clksup 0 {vddd}
vclk clk0 0 sin({vddd/2} {vddd/2} 500meg 0.38n 0 -90)
rclk clk0 clkin 50
XGclk1 clkb1 clkin clksup 0 sg13g2_inv_2
XGclk2 clk clkb1 clksup 0 sg13g2_inv_4
