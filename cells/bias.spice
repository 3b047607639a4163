* Bias and starving DAC
.subckt bias ibias ng bp bs bsp nd code0 code1 code2 code3 code4 code5 code6 pd vdda vss
XGpdb pdb pd vdda vss sg13g2_inv_1
XGpdh pdh pdb vdda vss sg13g2_inv_1

* IBIAS diode, 1/13 of each sink; IBIAS keeps flowing here in power-down
XMb0 ibias ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u
* gate line filter: 20 kOhm and 4 pF, corner near 2 MHz, also absorbs the sink edges
XRng ibias ng vss rppd w=0.5u l=38u
XCng ng vss cap_cmim w=51.6u l=51.6u

* comparator tail line, 20 uA
* two 2/2 um fingers, the IBIAS diode's unit: a single 4 um finger gave 2.17 times its current
* through the narrow-width threshold shift, not 2
XMn1 n1 ng vss vss sg13_lv_nmos w=4u l=2u ng=2 as=0.88p ad=0.58p ps=6.88u pd=2.58u
* 4 um switch: a 1 um one dropped 0.18 V at ss_cold and took 6 % off the line
XMs1 bp pdb n1 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* four 6/1 um fingers, the unit finger of the comparator tails
XMbp bp bp vdda vdda sg13_lv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
XMu1 bp pdb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCbp bp vdda cap_cmim w=18.3u l=18.3u

* dump follower gate: diode on 15 kOhm plus heads, so the dump node sits near X when the sink is on it
* two 6/1 um fingers of the bp diode's unit, 10 uA
XMp2 nd bp p2s vdda sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
* source switch, 1 mV at 10 uA: in power-down bp rises slowly on the tails' 9 pF of gate, and
* until then the mirror fed XMd0 from VDDA, 5 uA still at 250 ns at ff_hot
XMp2s p2s pd vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMfd nd nd rd vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XRd rd vss vss rppd w=0.5u l=30u
XMd0 nd pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* DAC reference, 20 uA
* the same two fingers and switch as the tail line
XMn3 n3 ng vss vss sg13_lv_nmos w=4u l=2u ng=2 as=0.88p ad=0.58p ps=6.88u pd=2.58u
XMs3 bpd pdb n3 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMbpd bpd bpd vdda vdda sg13_lv_pmos w=4.5u l=1u as=1.31p ad=1.31p ps=9.58u pd=9.58u
XMu3 bpd pdb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* gate-line charge of the two mirrors above
* XMn1 and XMn3 sit in triode in power-down and hand their excess channel charge to ng when they
* saturate at release. This MOS capacitor at the same length takes it back as pdh falls.
* At 3.2 um it took back too much at ss_cold (1.6 mV below the final ng); 2 um leaves 0.3 to
* 0.8 mV over the corners.
XMc0 pdh ng pdh vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* starving DAC: 12 uA floor plus (127 - code) x 0.56 uA into the bs diode, so a higher code
* gives a slower line. Each bit is steered to bs or to ground and never switched off, because a
* source that drops out of saturation hands its channel charge to bpd, which then takes tens of
* ns to recover.
XMdf bs bpd vdda vdda sg13_lv_pmos w=11u l=1u ng=2 as=3.74p ad=2.09p ps=23.4u pd=11.8u
XMda0 da0 bpd vdda vdda sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMda1 da1 bpd vdda vdda sg13_lv_pmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMda2 da2 bpd vdda vdda sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMda3 da3 bpd vdda vdda sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMda4 da4 bpd vdda vdda sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XMda5 da5 bpd vdda vdda sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMda6 da6 bpd vdda vdda sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u

* bit steering: to bs when the code bit is 0, to ground when it is 1
* The code comes from the logic at the VDDD level. Gating its complement with pdb holds every
* ground switch off in power-down, because bs is pulled to VDDA there and a code bit below VDDA
* leaves its bs switch conducting into the ground switch.
XGcb0 cb0 code0 pdb vdda vss sg13g2_nand2_1
XGcb1 cb1 code1 pdb vdda vss sg13g2_nand2_1
XGcb2 cb2 code2 pdb vdda vss sg13g2_nand2_1
XGcb3 cb3 code3 pdb vdda vss sg13g2_nand2_1
XGcb4 cb4 code4 pdb vdda vss sg13g2_nand2_1
XGcb5 cb5 code5 pdb vdda vss sg13g2_nand2_1
XGcb6 cb6 code6 pdb vdda vss sg13g2_nand2_1
XMdw0 bs code0 da0 vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdw1 bs code1 da1 vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdw2 bs code2 da2 vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdw3 bs code3 da3 vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdw4 bs code4 da4 vdda sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdw5 bs code5 da5 vdda sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMdw6 bs code6 da6 vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XMdx0 vss cb0 da0 vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdx1 vss cb1 da1 vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdx2 vss cb2 da2 vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdx3 vss cb3 da3 vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdx4 vss cb4 da4 vdda sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdx5 vss cb5 da5 vdda sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMdx6 vss cb6 da6 vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* bs diode, four of each stage's starving NMOS, shared by the P, N and replica lines
* The diode is tied directly and switched at its source, because a pass gate between gate and
* drain is nearly off at 0.4..0.6 V and left bs settling for tens of ns at ss_cold.
XMbs bs bs nfoot vss sg13_lv_nmos w=5.6u l=0.7u ng=2 as=1.9p ad=1.06p ps=12.2u pd=6.16u
XMf1 nfoot pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMu4 bs pdb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* bsp diode fed by a copy of the DAC current; in power-down bsp goes to 0 so every tap is driven
* The diode is four stage devices, so each stage takes 1/4 of the DAC current, as on bs. Twice the
* current, tried for the settling of the 45 PMOS gates on bsp, gave the same codes and widths
* after calibration and cost 28 uW of the active power.
* The wide switch and head leave bsp enough headroom for XMn5 at ss_cold and code 0.
XMn5 n5 bs vss vss sg13_lv_nmos w=5.6u l=0.7u ng=2 as=1.9p ad=1.06p ps=12.2u pd=6.16u
XMs5 bsp pdb n5 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XMbsp bsp bsp phead vdda sg13_lv_pmos w=32u l=0.8u ng=8 as=7.1p ad=6.5p ps=41.2u pd=36.8u
XMh1 phead pd vdda vdda sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.7u pd=21.9u
XMd5 bsp pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* bias lines across the core (leave when drawn)
Cwng ng vss 50f
Cwbp bp vss 50f
Cwbs bs vss 150f
Cwbsp bsp vss 150f
Cwnd nd vss 30f
.ends bias
