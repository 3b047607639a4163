* Sampler loads for benches without the samplers: taps 1 to 14 of both loop lines carry the load
* of their samplers (the replica's tap load), which speeds a line by about 5 % at tt through the
* isolation inverters; tap 15 drives a real sampler and its wire. Needs nets op1..op15, on1..on15,
* clk_g and vddd_sw.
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
