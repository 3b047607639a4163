* Loops, bias, replica, power block and logic without the samplers, released at 2 ns
vpd pd0 0 pwl(0 {vddd} 2n {vddd} 2.05n 0)
rpd pd0 pd 50

* The sampler inputs of the logic are held low, because this bench carries no samplers.
Xloops vinp vinn vthr ibias pd clk_g cal_en early code0 code1 code2 code3 code4 code5 code6
+ op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15
+ on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15
+ xp xn pulsep pulsen vddd_sw vdda 0 loops
Xpower pd clk clk_g rst_n ld0 ld1 ld2 ld3 ld4 ldv dout0 dout1 dout2 dout3 dout4 dvalid
+ vddd vddd_sw 0 power
Xlogic clk_g rst_n early 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ld0 ld1 ld2 ld3 ld4 ldv code0 code1 code2 code3 code4 code5 code6 cal_en 0 pfm_logic_sim

* Taps 1 to 14 carry the load of their samplers (the replica's tap load), which speeds the line
* by about 5 % at tt through the isolation inverters; tap 15 drives a real sampler and its wire.
Xtlp1 op1 vddd_sw 0 tapload
Xtlp2 op2 vddd_sw 0 tapload
Xtlp3 op3 vddd_sw 0 tapload
Xtlp4 op4 vddd_sw 0 tapload
Xtlp5 op5 vddd_sw 0 tapload
Xtlp6 op6 vddd_sw 0 tapload
Xtlp7 op7 vddd_sw 0 tapload
Xtlp8 op8 vddd_sw 0 tapload
Xtlp9 op9 vddd_sw 0 tapload
Xtlp10 op10 vddd_sw 0 tapload
Xtlp11 op11 vddd_sw 0 tapload
Xtlp12 op12 vddd_sw 0 tapload
Xtlp13 op13 vddd_sw 0 tapload
Xtlp14 op14 vddd_sw 0 tapload
Xtln1 on1 vddd_sw 0 tapload
Xtln2 on2 vddd_sw 0 tapload
Xtln3 on3 vddd_sw 0 tapload
Xtln4 on4 vddd_sw 0 tapload
Xtln5 on5 vddd_sw 0 tapload
Xtln6 on6 vddd_sw 0 tapload
Xtln7 on7 vddd_sw 0 tapload
Xtln8 on8 vddd_sw 0 tapload
Xtln9 on9 vddd_sw 0 tapload
Xtln10 on10 vddd_sw 0 tapload
Xtln11 on11 vddd_sw 0 tapload
Xtln12 on12 vddd_sw 0 tapload
Xtln13 on13 vddd_sw 0 tapload
Xtln14 on14 vddd_sw 0 tapload

* last-tap samplers with their tap wires
XFsp sp15 clk_g op15 vddd_sw vddd_sw 0 sg13g2_dfrbpq_1
Cwsp op15 0 4.5f
XFsn sn15 clk_g on15 vddd_sw vddd_sw 0 sg13g2_dfrbpq_1
Cwsn on15 0 4.5f

* Load on VDDD_SW of the absent samplers and the co-simulated logic: 30 flip-flops at 20 fF
* and 3.4 pF of logic, with 2.2 mA at 500 MHz.
Cswload vddd_sw 0 4p
Rswload vddd_sw 0 550

.options reltol=1e-3 abstol=1e-10 vntol=1e-5 klu
