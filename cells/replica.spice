* Replica launch and phase detector
.subckt replica clk en lin o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 early vddd_sw vdda vss
* gate the clock after calibration
* The counter and capture flip-flops sit in reset once en falls, but their clock pins and the
* capture gates still took about 20 uW of the active power. The latch opens while the clock is low,
* so the first gated edge is the one the flip-flops would have taken out of reset.
XGck gclk clk en vddd_sw vss sg13g2_lgcp_1

* launch counter: q0 is high for one cycle in three, q1 follows it by one cycle
XGnext d0 q0 q1 vddd_sw vss sg13g2_nor2_1
XF0 q0 gclk d0 en vddd_sw vss sg13g2_dfrbpq_1
XF1 q1 gclk q0 en vddd_sw vss sg13g2_dfrbpq_1

* line driver, the same gate that drives each loop's line
XGen lin q0 en vdda vss sg13g2_and2_1

* o15 sees the loop's pulse and lockout gates as dummies, so T_p matches
XGd1 nc1 vss o15 vdda vss sg13g2_xor2_1
XGd2 nc2 vss o15 vdda vss sg13g2_xnor2_1

* arbiter: whichever of o15 and q1 rises first holds its side low until both fall again
* A flip-flop sampling o15 on q1 would add its setup time, 100 to 300 ps over the corners and
* supply, to the threshold. The arbiter has no such offset.
XMxp1 xs o15b vdda vdda sg13_lv_pmos w=0.42u l=0.13u as=0.122p ad=0.122p ps=1.42u pd=1.42u
XMxp2 xs ys vdda vdda sg13_lv_pmos w=0.42u l=0.13u as=0.122p ad=0.122p ps=1.42u pd=1.42u
XMxn1 xs o15b xm vss sg13_lv_nmos w=0.42u l=0.13u as=0.122p ad=0.122p ps=1.42u pd=1.42u
XMxn2 xm ys vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.122p ad=0.122p ps=1.42u pd=1.42u
XMyp1 ys q1d vdda vdda sg13_lv_pmos w=0.42u l=0.13u as=0.122p ad=0.122p ps=1.42u pd=1.42u
XMyp2 ys xs vdda vdda sg13_lv_pmos w=0.42u l=0.13u as=0.122p ad=0.122p ps=1.42u pd=1.42u
XMyn1 ys q1d ym vss sg13_lv_nmos w=0.42u l=0.13u as=0.122p ad=0.122p ps=1.42u pd=1.42u
XMyn2 ym xs vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.122p ad=0.122p ps=1.42u pd=1.42u

* delay q1 through an rppd and cmim low-pass (9 kOhm, 10 fF) and o15 through two buffers
* The loop's pulse gates add about twice as much to T_p at ss_cold as at tt, while the RC delay
* barely moves with supply and temperature. The two gate delays on o15 take that difference back,
* and the RC delay moves the decision point up to about Ts. The q1 buffer restores the slow ramp
* before the arbiter. The first o15 buffer has about the input capacitance of a sampler's D pin.
XGbo o15c o15 vdda vss sg13g2_buf_1
XGbo2 o15b o15c vdda vss sg13g2_buf_1
XRq q1 q1r vss rppd w=0.5u l=17.3u
XCq q1r vss cap_cmim w=2.6u l=2.6u
XGbq q1d q1r vdda vss sg13g2_buf_1

* equal loads on both arbiter outputs; ys high means o15 came first
XGxb xb xs vdda vss sg13g2_inv_1
XGyb yb ys vdda vss sg13g2_inv_1

* capture at the falling clock edge while q1 is high, half a period after the arbiter has decided
* Three buffers after q1 (170 ps) left the flip-flop inside its setup time at tt, so a late line
* still read early. clkb falls before q1 rises at the same edge, so the AND does not glitch.
XGcb clkb gclk vddd_sw vss sg13g2_inv_1
XGc3 c3 q1 clkb vddd_sw vss sg13g2_and2_1
XFph earlyb c3 yb vddd_sw vddd_sw vss sg13g2_dfrbpq_1
XGout early earlyb vddd_sw vss sg13g2_inv_1

* tap wire to the arbiter, as long as a loop's to its sampler (leave when drawn)
Cwo15 o15 vss 4.5f

* taps 1 to 14 loaded as the samplers load the loop taps; tap 15 drives the arbiter
Xt1 o1 vddd_sw vss tapload
Xt2 o2 vddd_sw vss tapload
Xt3 o3 vddd_sw vss tapload
Xt4 o4 vddd_sw vss tapload
Xt5 o5 vddd_sw vss tapload
Xt6 o6 vddd_sw vss tapload
Xt7 o7 vddd_sw vss tapload
Xt8 o8 vddd_sw vss tapload
Xt9 o9 vddd_sw vss tapload
Xt10 o10 vddd_sw vss tapload
Xt11 o11 vddd_sw vss tapload
Xt12 o12 vddd_sw vss tapload
Xt13 o13 vddd_sw vss tapload
Xt14 o14 vddd_sw vss tapload
.ends replica

* Load of one tap as a sampler puts it on a loop line: the kit flip-flop's D input (a 0.42/0.13 um
* NMOS and PMOS from VDDD_SW) and the 4.5 fF tap wire. The isolation inverter hands part of its
* output edge back to the line through its gate-drain capacitance, and the later its output moves,
* the less it slows the stage: with these loads on taps 1 to 14 a loop line ran 5 % faster at tt
* than with the taps open. The replica's taps carry the same load, so the line that the SAR trims
* runs as fast as the lines that convert, and benches without samplers put it on the loop taps.
.subckt tapload tap vddd_sw vss
XMn db tap vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
XMp db tap vddd_sw vddd_sw sg13_lv_pmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
* tap wire (leave when drawn: the drawn replica tap carries a stub of the same length)
Cw tap vss 4.5f
.ends tapload
