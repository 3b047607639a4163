* Both loops with bias and replica
.subckt loops vinp vinn vthr ibias pd clk_g cal_en early
+ code0 code1 code2 code3 code4 code5 code6
+ op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15
+ on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15
+ xp xn pulsep pulsen vddd vddd_sw vdda vss

* PD into the VDDA domain
Xpdshift pd pda vddd vdda vss pd_shifter

Xp vinp vthr xp pulsep op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15
+ ng nd bp bs bsp pda vdda vss loop
Xn vinn vthr xn pulsen on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15
+ ng nd bp bs bsp pda vdda vss loop
Xbias ibias ng bp bs bsp nd code0 code1 code2 code3 code4 code5 code6 pda vdda vss bias
Xrep clk_g cal_en rlin ro1 ro2 ro3 ro4 ro5 ro6 ro7 ro8 ro9 ro10 ro11 ro12 ro13 ro14 ro15 early
+ vddd_sw vdda vss replica
Xrline rlin ro1 ro2 ro3 ro4 ro5 ro6 ro7 ro8 ro9 ro10 ro11 ro12 ro13 ro14 ro15 bs bsp vdda vss delayline

* VTHR and shared bias lines between the loops (leave when drawn)
Cwthr vthr vss 40f
.ends loops
