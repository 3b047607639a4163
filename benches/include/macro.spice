* Pembroke-Pulse macro for benches: core and co-simulated logic
.subckt pembroke_pulse vinp vinn vthr ibias clk pd dout0 dout1 dout2 dout3 dout4 dvalid vdda vddd vss
Xcore vinp vinn vthr ibias clk pd dout0 dout1 dout2 dout3 dout4 dvalid
+ rst_n clk_g cal_en early code0 code1 code2 code3 code4 code5 code6
+ ld0 ld1 ld2 ld3 ld4 ldv
+ sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15
+ sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
+ xp xn pulsep pulsen vddd_sw vdda vddd vss core
Xlogic clk_g rst_n early
+ sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15
+ sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
+ ld0 ld1 ld2 ld3 ld4 ldv code0 code1 code2 code3 code4 code5 code6 cal_en vss pfm_logic_sim

* Load of the logic on VDDD_SW, which the co-simulation does not draw: 3.4 pF of 75 flip-flops
* and 300 gates, and 2 mA at 500 MHz. The source reads its current so that the active power
* row, which covers the core and samplers only, can leave it out.
vlogic vddd_sw logic_load 0
Clogic logic_load vss 3.4p
Rlogic logic_load vss 600
.ends pembroke_pulse
