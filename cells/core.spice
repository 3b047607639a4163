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
+ xp xn pulsep pulsen vddd_sw vdda vss loops
Xsp op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15
+ sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 clk_g vddd_sw vss sampler
Xsn on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15
+ sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 clk_g vddd_sw vss sampler
Xpower pd clk clk_g rst_n ld0 ld1 ld2 ld3 ld4 ldv dout0 dout1 dout2 dout3 dout4 dvalid
+ vddd vddd_sw vss power

* tap wires from the isolation inverters to the samplers (leave when drawn)
Cwp1 op1 vss 4f
Cwp2 op2 vss 4f
Cwp3 op3 vss 4f
Cwp4 op4 vss 4f
Cwp5 op5 vss 4f
Cwp6 op6 vss 4f
Cwp7 op7 vss 4f
Cwp8 op8 vss 4f
Cwp9 op9 vss 4f
Cwp10 op10 vss 4f
Cwp11 op11 vss 4f
Cwp12 op12 vss 4f
Cwp13 op13 vss 4f
Cwp14 op14 vss 4f
Cwp15 op15 vss 4f
Cwn1 on1 vss 4f
Cwn2 on2 vss 4f
Cwn3 on3 vss 4f
Cwn4 on4 vss 4f
Cwn5 on5 vss 4f
Cwn6 on6 vss 4f
Cwn7 on7 vss 4f
Cwn8 on8 vss 4f
Cwn9 on9 vss 4f
Cwn10 on10 vss 4f
Cwn11 on11 vss 4f
Cwn12 on12 vss 4f
Cwn13 on13 vss 4f
Cwn14 on14 vss 4f
Cwn15 on15 vss 4f
.ends core
