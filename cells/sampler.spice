* Phase samplers

.subckt sampler t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clk vddd_sw vss

* phase flip-flops
* The smallest kit flip-flop puts 1.4 fF on each tap. Reset is tied off
* because the first clock edges overwrite every phase.
Xphase1 q1 clk t1 vddd_sw vddd_sw vss sg13g2_dfrbpq_1
Xphase2 q2 clk t2 vddd_sw vddd_sw vss sg13g2_dfrbpq_1
Xphase3 q3 clk t3 vddd_sw vddd_sw vss sg13g2_dfrbpq_1
Xphase4 q4 clk t4 vddd_sw vddd_sw vss sg13g2_dfrbpq_1
Xphase5 q5 clk t5 vddd_sw vddd_sw vss sg13g2_dfrbpq_1
Xphase6 q6 clk t6 vddd_sw vddd_sw vss sg13g2_dfrbpq_1
Xphase7 q7 clk t7 vddd_sw vddd_sw vss sg13g2_dfrbpq_1
Xphase8 q8 clk t8 vddd_sw vddd_sw vss sg13g2_dfrbpq_1
Xphase9 q9 clk t9 vddd_sw vddd_sw vss sg13g2_dfrbpq_1
Xphase10 q10 clk t10 vddd_sw vddd_sw vss sg13g2_dfrbpq_1
Xphase11 q11 clk t11 vddd_sw vddd_sw vss sg13g2_dfrbpq_1
Xphase12 q12 clk t12 vddd_sw vddd_sw vss sg13g2_dfrbpq_1
Xphase13 q13 clk t13 vddd_sw vddd_sw vss sg13g2_dfrbpq_1
Xphase14 q14 clk t14 vddd_sw vddd_sw vss sg13g2_dfrbpq_1
Xphase15 q15 clk t15 vddd_sw vddd_sw vss sg13g2_dfrbpq_1

* wire loads, removed when drawn
* The clock spine runs along the 15 flip-flops (about 200 um). Each tap wire
* from its isolation inverter is taken as 4.5 fF, the top of the estimate for
* the tap-to-sampler wiring.
Cclock clk vss 40f
Ctap1 t1 vss 4.5f
Ctap2 t2 vss 4.5f
Ctap3 t3 vss 4.5f
Ctap4 t4 vss 4.5f
Ctap5 t5 vss 4.5f
Ctap6 t6 vss 4.5f
Ctap7 t7 vss 4.5f
Ctap8 t8 vss 4.5f
Ctap9 t9 vss 4.5f
Ctap10 t10 vss 4.5f
Ctap11 t11 vss 4.5f
Ctap12 t12 vss 4.5f
Ctap13 t13 vss 4.5f
Ctap14 t14 vss 4.5f
Ctap15 t15 vss 4.5f

.ends
