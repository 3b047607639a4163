* Bias and starving DAC
.subckt starvedac bpd code0 code1 code2 code3 code4 code5 code6 pd pdb bs bsp vdda vss
* DAC: 6 uA fixed plus (127 - code) x 0.28 uA, so a higher code gives a slower line
* No decoupling on bs and bsp, because the DAC must settle within one 8-cycle SAR step.
XMdf bs bpd vdda vdda sg13_lv_pmos w=11u l=1u ng=2 as=2.39p ad=2.39p ps=8.83u pd=8.83u
XMda0 da0 bpd vdda vdda sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMda1 da1 bpd vdda vdda sg13_lv_pmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMda2 da2 bpd vdda vdda sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMda3 da3 bpd vdda vdda sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMda4 da4 bpd vdda vdda sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMda5 da5 bpd vdda vdda sg13_lv_pmos w=16u l=1u ng=4 as=2.9p ad=2.9p ps=11.7u pd=11.7u
XMda6 da6 bpd vdda vdda sg13_lv_pmos w=32u l=1u ng=8 as=5.22p ad=5.22p ps=20.9u pd=20.9u
* bit switches, off when the code bit is 1
XMdw0 bs code0 da0 vdda sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMdw1 bs code1 da1 vdda sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMdw2 bs code2 da2 vdda sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMdw3 bs code3 da3 vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdw4 bs code4 da4 vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdw5 bs code5 da5 vdda sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdw6 bs code6 da6 vdda sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* bs diode, half of each stage's starving NMOS, cut at its source in power-down
* The diode is tied directly and switched at its source, because a pass gate between gate and
* drain is nearly off at 0.4..0.6 V and left bs settling for tens of ns at ss_cold.
XMbs bs bs nfoot vss sg13_lv_nmos w=1.4u l=0.35u as=0.41p ad=0.41p ps=3.38u pd=3.38u
XMf1 nfoot pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=1.52p ad=1.52p ps=8.37u pd=8.37u
XMu4 bs pdb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* bsp diode fed by a copy of the DAC current; in power-down bsp goes to 0 so every tap is driven
XMn5 n5 bs vss vss sg13_lv_nmos w=1.4u l=0.35u as=0.41p ad=0.41p ps=3.38u pd=3.38u
XMs5 bsp pdb n5 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMbsp bsp bsp phead vdda sg13_lv_pmos w=2.8u l=0.35u as=0.81p ad=0.81p ps=6.18u pd=6.18u
XMh1 phead pd vdda vdda sg13_lv_pmos w=10u l=0.13u ng=2 as=1.52p ad=1.52p ps=8.37u pd=8.37u
XMd5 bsp pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends starvedac

.subckt bias ibias ng bp bs bsp bsr bspr nd code0 code1 code2 code3 code4 code5 code6 pd vdda vss
XGpdb pdb pd vdda vss sg13g2_inv_1

* IBIAS diode, 1/13 of each sink; IBIAS keeps flowing here in power-down
XMb0 ibias ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u
* gate line filter: 20 kOhm and 4 pF, corner near 2 MHz, also absorbs the sink edges
XRng ibias ng vss rppd w=0.5u l=38u
XCng ng vss cap_cmim w=51.6u l=51.6u

* comparator tail line, 20 uA
XMn1 n1 ng vss vss sg13_lv_nmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMs1 bp pdb n1 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMbp bp bp vdda vdda sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMu1 bp pdb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCbp bp vdda cap_cmim w=18.3u l=18.3u

* dump follower gate: diode on 15 kOhm plus heads, so the dump node sits near X when the sink is on it
XMp2 nd bp vdda vdda sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMfd nd nd rd vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XRd rd vss vss rppd w=0.5u l=30u
XMd0 nd pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* DAC reference, 10 uA
XMn3 n3 ng vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMs3 bpd pdb n3 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMbpd bpd bpd vdda vdda sg13_lv_pmos w=18u l=1u ng=4 as=3.26p ad=3.26p ps=13u pd=13u
XMu3 bpd pdb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* two equal DACs on one code: the loop lines, and the replica line alone, so that the
* loops' edges on bs and bsp cannot move the replica delay while the SAR runs
Xdacl bpd code0 code1 code2 code3 code4 code5 code6 pd pdb bs bsp vdda vss starvedac
Xdacr bpd code0 code1 code2 code3 code4 code5 code6 pd pdb bsr bspr vdda vss starvedac

* bias lines across the core (leave when drawn)
Cwng ng vss 50f
Cwbp bp vss 50f
Cwbs bs vss 100f
Cwbsp bsp vss 100f
Cwbsr bsr vss 50f
Cwbspr bspr vss 50f
Cwnd nd vss 30f
.ends bias
