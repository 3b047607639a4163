* Replica clock gate and phase flip-flop
.subckt replica clk en lin o15 early vddd_sw vdda vss
* clock enable, the same gate that drives each loop's line
XGen lin clk en vdda vss sg13g2_and2_1

* o15 sees the loop's pulse and lockout gates as dummies, so T_p matches
XGd1 nc1 o15 vss vdda vss sg13g2_xor2_1
XGd2 nc2 o15 vss vdda vss sg13g2_xnor2_1

* o15 is the clock delayed by the line, so early = 1 when the delay is shorter than one period
XFph early clk o15 vddd_sw vddd_sw vss sg13g2_dfrbpq_1
.ends replica
