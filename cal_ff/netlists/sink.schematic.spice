* sink
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_inv_1

.subckt sink x pulse ng nd pd vdda vss
XM0 d ng vss vss sg13_lv_nmos w=26u l=2u ng=6 as=4.4p ad=4.4p ps=17.2u pd=17.2u
XMx d pulse x vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.3p ad=1.3p ps=5.66u pd=5.66u
XMd d pulseb dump vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.3p ad=1.3p ps=5.66u pd=5.66u
XMip pulseb pulse vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMin pulseb pulse vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMfs fdrain pd vdda vdda sg13_lv_pmos w=20u l=0.13u ng=4 as=3.19p ad=3.19p ps=13.4u pd=13.4u
XMf fdrain nd dump vss sg13_lv_nmos w=33u l=0.5u ng=8 as=5.38p ad=5.38p ps=21.5u pd=21.5u
XMs dump ng vss vss sg13_lv_nmos w=3u l=2u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XGpdb pdb pd vdda vss sg13g2_inv_1
XMcu comp pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMcd comp nd cs vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMce cs pdb vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMc comp ng comp vss sg13_lv_nmos w=7.7u l=2u ng=2 as=2.62p ad=1.46p ps=16.8u pd=8.46u
.ends sink
