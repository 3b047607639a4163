* Power block

* The supply switch and the clock gates, the part of the block that the loops see through VDDD_SW
* and clk_g. Loop benches without the logic instantiate it alone, with rst_n high as after the
* release; the counter and the isolation gates of the block run on VDDD and drive only the
* logic's reset and the output pins.
.subckt power_switch pd clk clk_g rst_n count_clk pd_n vddd vddd_sw vss

* power-down enable
Xpd_inverter pd_n pd vddd vss sg13g2_inv_1 $ smallest, pd_n only needs to be quick at release

* supply header
* The thick-oxide header leaks about 0.013 nA/um at ff_hot against 3 nA/um for
* an lv PMOS, so it can be sized for the drop and still stay far below 0.2 uA.
Xheader_driver header_gate pd_n vddd vss sg13g2_inv_4 $ 3.5 pF gate, vddd_sw up in 6.4 ns at ss_cold, 6 nA off at ff_hot
XMheader vddd_sw header_gate vddd vddd sg13_hv_pmos w=10u l=0.4u ng=1 m=256 ad=2.9p as=2.9p pd=20.58u ps=20.58u $ 9 ohm at ss_cold, 22 mV at 2.4 mA, 32 nA off at ff_hot

* clock gate
* CLK drives the NMOS next to the output. On the input next to vss it would
* pump charge from vddd through the stack node at every edge in power-down,
* 40 to 70 nA at ff_hot. The clock buffer sits on vddd_sw, so its leakage is
* behind the header, and in power-down its NMOS holds clk_g at vss.
Xclock_gate clk_b clk pd_n vddd vss sg13g2_nand2_2 $ 110 ps edges into the buffer, 6 fF on the CLK pin
Xclock_buffer clk_g clk_b vddd_sw vss sg13g2_inv_8 $ 190 fF of clock pins and wire, 180 ps edges at tt

* counter clock, held low by rst_n after the release (see the counter below)
Xcount_clock count_clk clk_b rst_n vddd vss sg13g2_nor2_1

* wire load, removed when drawn
Cheader_gate header_gate vss 60f $ gate strap along the header row

.ends

.subckt power pd clk clk_g rst_n ld0 ld1 ld2 ld3 ld4 ldv dout0 dout1 dout2 dout3 dout4 dvalid vddd vddd_sw vss

* supply switch and clock gates
Xswitch pd clk clk_g rst_n count_clk pd_n vddd vddd_sw vss power_switch

* reset release counter
* A 4-bit ripple counter on the rising edges of clk_g. It reads 15 after edge
* 15, so the release flip-flop takes full at edge 16 and rst_n rises one
* clock-to-output delay after that edge, the same at every corner. rst_n then
* holds the counter clock low, which cuts the high phase of edge 16 short, so
* no further edge is counted. PD is asynchronous to CLK, so release can come
* one edge early or late when PD falls near a CLK edge. Apart from the clock
* gate, every always-on cell is the smallest of its kind, because its leakage
* counts against the always-on budget.
Xbit0 q0 count_clk q0_n pd_n vddd vss sg13g2_dfrbpq_1
Xbit0_inverter q0_n q0 vddd vss sg13g2_inv_1
Xbit1 q1 q0_n q1_n pd_n vddd vss sg13g2_dfrbpq_1
Xbit1_inverter q1_n q1 vddd vss sg13g2_inv_1
Xbit2 q2 q1_n q2_n pd_n vddd vss sg13g2_dfrbpq_1
Xbit2_inverter q2_n q2 vddd vss sg13g2_inv_1
Xbit3 q3 q2_n q3_n pd_n vddd vss sg13g2_dfrbpq_1
Xbit3_inverter q3_n q3 vddd vss sg13g2_inv_1

* release at edge 16
Xfull full q0 q1 q2 q3 vddd vss sg13g2_and4_1
Xrelease rst_n count_clk full pd_n vddd vss sg13g2_dfrbpq_1

* output isolation
* pd_n drives the bottom NMOS of each AND, so a floating ld input draws no
* current through the stack in power-down.
Xisolate0 dout0 ld0 pd_n vddd vss sg13g2_and2_1
Xisolate1 dout1 ld1 pd_n vddd vss sg13g2_and2_1
Xisolate2 dout2 ld2 pd_n vddd vss sg13g2_and2_1
Xisolate3 dout3 ld3 pd_n vddd vss sg13g2_and2_1
Xisolate4 dout4 ld4 pd_n vddd vss sg13g2_and2_1
Xisolate_valid dvalid ldv pd_n vddd vss sg13g2_and2_1

* wire load, removed when drawn
Cpd_n pd_n vss 20f $ pd_n to the counter, clock gate and output pins

.ends
