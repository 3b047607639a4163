* Loops, bias, replica, power block and logic without the samplers
* The sampler inputs of the logic are held low, because this bench carries no samplers.
Xloops vinp vinn vthr ibias pd clk_g cal_en early code0 code1 code2 code3 code4 code5 code6
+ op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15
+ on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15
+ xp xn pulsep pulsen vddd vddd_sw vdda 0 loops
Xpower pd clk clk_g rst_n ld0 ld1 ld2 ld3 ld4 ldv dout0 dout1 dout2 dout3 dout4 dvalid
+ vddd vddd_sw 0 power
Xlogic clk_g rst_n early 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ld0 ld1 ld2 ld3 ld4 ldv code0 code1 code2 code3 code4 code5 code6 cal_en 0 pfm_logic_sim

.include benches/include/sampler_loads.spice

.options reltol=1e-3 abstol=1e-10 vntol=1e-5 klu
