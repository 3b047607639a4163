* 500 MHz clock: a sine through 50 ohm into a two-inverter receiver on its own supply
* A pulse source's corners are breakpoints, after each of which the simulator restarts with a
* small step, and they cost a fifth of the time points of the loop benches. The sine has none,
* and the receiver still gives the clock pin real edges (85 ps, first rising edge near 1 ns).
vclksup clksup 0 {vddd}
vclk clk0 0 sin({vddd/2} {vddd/2} 500meg 0.38n 0 -90)
rclk clk0 clkin 50
XGclk1 clkb1 clkin clksup 0 sg13g2_inv_2
XGclk2 clk clkb1 clksup 0 sg13g2_inv_4
