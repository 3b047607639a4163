* Converter core
.subckt core vinp vinn vthr ibias clk pd dout0 dout1 dout2 dout3 dout4 dvalid
+ rst_n clk_g cal_en early code0 code1 code2 code3 code4 code5 code6
+ ld0 ld1 ld2 ld3 ld4 ldv
+ sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15
+ sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
+ xp xn pulsep pulsen vddd_sw vdda vddd vss
Xloops vinp vinn vthr ibias pd clk_g cal_en early code0 code1 code2 code3 code4 code5 code6
+ op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15
+ on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15
+ xp xn pulsep pulsen vddd vddd_sw vdda vss loops
Xsp op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15
+ sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 clk_g vddd_sw vss sampler
Xsn on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15
+ sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 clk_g vddd_sw vss sampler
Xpower pd clk clk_g rst_n ld0 ld1 ld2 ld3 ld4 ldv dout0 dout1 dout2 dout3 dout4 dvalid
+ vddd vddd_sw vss power

.ends core
