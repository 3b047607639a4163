* Power-down level shifter
.subckt pd_shifter pd pda vddd vdda vss

* complement of PD on VDDD
XGin pdn pd vddd vss sg13g2_inv_1

* cross-coupled latch on VDDA
* Each NMOS must overpower its load with 1.08 V on its gate against 1.32 V on the load's source,
* so the loads are half its width. Either side is cut in each state, so no current flows at any
* pair of supply levels.
XMn1 sb pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn2 s pdn vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp1 sb s vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp2 s sb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* buffer into the PD gates of both loops and the bias
* Release pulls s down through XMn2 rather than up through a load, so it is the faster edge.
XGb1 sbuf s vdda vss sg13g2_inv_1
XGb2 pda sbuf vdda vss sg13g2_inv_4

* PD strap to the comparators, sinks, monostables and bias (leave when drawn)
Cwpda pda vss 60f
.ends pd_shifter
