* Steered current sink
.subckt sink x pulse ng nd pd vdda vss
* 13x the 2u/2u bias diode, 144 to 146 uA into X at 0.3 V over the corners, long for 1/f noise and matching
XM0 d ng vss vss sg13_lv_nmos w=26u l=2u ng=6 as=4.4p ad=4.4p ps=17.2u pd=17.2u

* steering pair, below 30 mV drop at the sink current
XMx d pulse x vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.3p ad=1.3p ps=5.66u pd=5.66u
XMd d pulseb dump vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.3p ad=1.3p ps=5.66u pd=5.66u
XMip pulseb pulse vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMin pulseb pulse vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* dump follower: 16.5x the nd diode in the bias, so the dump node sits near 0.3 V like X
* Its drain switch stacks with it in power-down, where the biased sink holds the dump node at
* ground and the follower alone would leak 0.2 uA at ff_hot.
XMfs fdrain pd vdda vdda sg13_lv_pmos w=20u l=0.13u ng=4 as=3.19p ad=3.19p ps=13.4u pd=13.4u
XMf fdrain nd dump vss sg13_lv_nmos w=33u l=0.5u ng=8 as=5.38p ad=5.38p ps=21.5u pd=21.5u
* standing 15 uA keeps the follower on while the sink is on X
XMs dump ng vss vss sg13_lv_nmos w=3u l=2u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* gate-line charge at release
* In power-down the sink and the standing sink sit in triode with their drains at ground, and
* they hand about 45 fC of channel charge to ng when the dump node comes up at release. This
* MOS capacitor at the same length takes it back, because its source and drain fall from VDDA
* to ground as nd rises and turns the follower on. Its width was set in the gate_line bench, and
* the stack below it keeps its pull-down from leaking in power-down.
XGpdb pdb pd vdda vss sg13g2_inv_1
XMcu comp pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMcd comp nd cs vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMce cs pdb vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMc comp ng comp vss sg13_lv_nmos w=7.7u l=2u ng=2 as=2.62p ad=1.46p ps=16.8u pd=8.46u
.ends sink
