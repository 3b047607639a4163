* Replica clock gate and phase flip-flop
.subckt replica clk en lin o15 early vddd_sw vdda vss
* clock enable, the same gate that drives each loop's line
XGen lin clk en vdda vss sg13g2_and2_1

* o15 sees the loop's pulse and lockout gates as dummies, so T_p matches
XGd1 nc1 o15 vss vdda vss sg13g2_xor2_1
XGd2 nc2 o15 vss vdda vss sg13g2_xnor2_1

* o15 is the clock delayed by the line, so early = 1 when the delay is shorter than one period.
* The flip-flop clock is delayed by two buffers, about its setup time, so that T_p lands just above Ts.
XGc1 clkd1 clk vddd_sw vss sg13g2_buf_1
XGc2 clkd clkd1 vddd_sw vss sg13g2_buf_1
* two gate loads on clkd add 10 to 15 ps, which centres T_p in 1.00..1.05 Ts over the corners
XGl1 nc3 clkd vddd_sw vss sg13g2_inv_1
XGl2 nc4 clkd vddd_sw vss sg13g2_inv_1
XFph early clkd o15 vddd_sw vddd_sw vss sg13g2_dfrbpq_1
.ends replica
