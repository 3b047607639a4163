* Calibration run: bias, replica, both lines with their monostables and sinks, power block and logic
* Power-down is released at 2 ns and the calibration ends near 147 ns. P is held triggered from
* 40 to 100 ns, so its line fires back to back while the SAR decides its first bits, and N is
* triggered every 8 ns until 140 ns. The clock then stops and does not restart. From tmeas + 6 ns
* P and N fire in turn, 4 ns apart, so that no other line is switching while a width is taken,
* until each line has fired its number of pulses. The same triggers come again at tlate.
* The deck sets tmeas, tlate, the clock cycles of the burst (cycles) and the pulses of each line
* in a window (pulses, an even number).

* supplies, IBIAS and clock
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbiassup biassup 0 {vdd}
ibias biassup ibias 10u
ribias biassup ibias 1meg
* The clock is a sine into a receiver, as in the other benches, gated in its low phase by a bench
* enable. A second sine in series cancels the first from a low point at the end of the burst, so
* that the receiver rests as well. Left toggling, it held the solver at its step limit through the
* idle stretch.
vclksup clksup 0 {vddd}
vclk clk1 0 sin({vddd/2} {vddd/2} 500meg 0.38n 0 -90)
vclkstop clk0 clk1 sin({-vddd/2} {-vddd/2} 500meg {2n*cycles+0.38n} 0 -90)
rclk clk0 clkin 50
XGclk1 clkb1 clkin clksup 0 sg13g2_inv_2
XGclk2 clkr1 clkb1 clksup 0 sg13g2_inv_2
vclken clken 0 pwl(0 {vddd} {2n*cycles+0.5n} {vddd} {2n*cycles+0.55n} 0)
XGclk3 clk clkr1 clken clksup 0 sg13g2_and2_2
vpd pd0 0 pwl(0 {vddd} 2n {vddd} 2.05n 0)
rpd pd0 pd 50

* triggers
vtrigp trigp2 0 pwl(0 0 40n 0 40.05n {vdd} 100n {vdd} 100.05n 0)
vtrigpe trigp1 trigp2 pulse(0 {vdd} {tmeas+6n} 50p 50p 0.45n 8n {pulses})
vtrigpl trigp0 trigp1 pulse(0 {vdd} {tlate+6n} 50p 50p 0.45n 8n {pulses})
rtrigp trigp0 trigp 200
vtrign trign2 0 pulse(0 {vdd} 44n 50p 50p 0.45n 8n 13)
vtrigne trign1 trign2 pulse(0 {vdd} {tmeas+10n} 50p 50p 0.45n 8n {pulses})
vtrignl trign0 trign1 pulse(0 {vdd} {tlate+10n} 50p 50p 0.45n 8n {pulses})
rtrign trign0 trign 200

* X held at VTHR through 50 ohm
vx x0 0 0.3
rxp x0 xp 50
rxn x0 xn 50

* PD into the VDDA domain, bias and replica
Xpdshift pd pda vddd vdda 0 pd_shifter
Xbias ibias ng bp bs bsp nd code0 code1 code2 code3 code4 code5 code6 pda vdda 0 bias
* The replica enable keeps its bench OR gate, second input low, so that the enable edges of the
* calibration keep their timing.
XGren ren cal_en 0 vddd_sw 0 sg13g2_or2_1
Xrep clk_g ren rlin ro1 ro2 ro3 ro4 ro5 ro6 ro7 ro8 ro9 ro10 ro11 ro12 ro13 ro14 ro15 early vddd_sw vdda 0 replica
Xrline rlin ro1 ro2 ro3 ro4 ro5 ro6 ro7 ro8 ro9 ro10 ro11 ro12 ro13 ro14 ro15 bs bsp vdda 0 delayline

* P and N lines with their monostables and sinks
Xmonop trigp op15 linp pulsep pda vdda 0 monostable
Xlinep linp op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 bs bsp vdda 0 delayline
Xsinkp xp pulsep ng nd pda vdda 0 sink
Xmonon trign on15 linn pulsen pda vdda 0 monostable
Xlinen linn on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 bs bsp vdda 0 delayline
Xsinkn xn pulsen ng nd pda vdda 0 sink

* power block and logic; the logic's sampler inputs are held low
Xpower pd clk clk_g rst_n ld0 ld1 ld2 ld3 ld4 ldv dout0 dout1 dout2 dout3 dout4 dvalid
+ vddd vddd_sw 0 power
Xlogic clk_g rst_n early 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ld0 ld1 ld2 ld3 ld4 ldv code0 code1 code2 code3 code4 code5 code6 cal_en 0 pfm_logic_sim

.include benches/include/sampler_loads.spice

.options reltol=1e-3 abstol=1e-10 vntol=1e-5 klu
