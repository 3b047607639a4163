* bias
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_inv_1

.subckt bias ibias ng bp bs bsp nd code0 code1 code2 code3 code4 code5 code6 pd vdda vss
XGpdb pdb pd vdda vss sg13g2_inv_1
XGpdh pdh pdb vdda vss sg13g2_inv_1
XMb0 ibias ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=2.58u pd=2.58u
XRng ibias ng vss rppd w=0.5u l=38u
XCng ng vss cap_cmim w=51.6u l=51.6u
XMn1 n1 ng vss vss sg13_lv_nmos w=4u l=2u ng=2 as=0.88p ad=0.58p ps=6.88u pd=2.58u
XMs1 bp pdb n1 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMbp bp bp vdda vdda sg13_lv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
XMu1 bp pdb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XCbp bp vdda cap_cmim w=18.3u l=18.3u
XMp2 nd bp p2s vdda sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
XMp2s p2s pd vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMfd nd nd rd vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XRd rd vss vss rppd w=0.5u l=30u
XMd0 nd pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn3 n3 ng vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMs3 bpd pdb n3 vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMbpd bpd bpd vdda vdda sg13_lv_pmos w=4.5u l=1u as=1.31p ad=1.31p ps=9.58u pd=9.58u
XMu3 bpd pdb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMc0 pdh ng pdh vss sg13_lv_nmos w=1.5u l=2u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMdf bs bpd vdda vdda sg13_lv_pmos w=11u l=1u ng=2 as=3.74p ad=2.09p ps=23.4u pd=11.8u
XMda0 da0 bpd vdda vdda sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMda1 da1 bpd vdda vdda sg13_lv_pmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMda2 da2 bpd vdda vdda sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMda3 da3 bpd vdda vdda sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMda4 da4 bpd vdda vdda sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XMda5 da5 bpd vdda vdda sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMda6 da6 bpd vdda vdda sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u
XGcb0 cb0 code0 vdda vss sg13g2_inv_1
XGcb1 cb1 code1 vdda vss sg13g2_inv_1
XGcb2 cb2 code2 vdda vss sg13g2_inv_1
XGcb3 cb3 code3 vdda vss sg13g2_inv_1
XGcb4 cb4 code4 vdda vss sg13g2_inv_1
XGcb5 cb5 code5 vdda vss sg13g2_inv_1
XGcb6 cb6 code6 vdda vss sg13g2_inv_1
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
XMbs bs bs nfoot vss sg13_lv_nmos w=4u l=1u ng=2 as=0.88p ad=0.58p ps=6.88u pd=2.58u
XMf1 nfoot pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMu4 bs pdb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn5 n5 bs vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.74p ad=1.16p ps=14.9u pd=9.16u
XMs5 bsp pdb n5 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XMbsp bsp bsp phead vdda sg13_lv_pmos w=32u l=0.8u ng=8 as=7.1p ad=6.5p ps=41.2u pd=36.8u
XMh1 phead pd vdda vdda sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.7u pd=21.9u
XMd5 bsp pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Cwng ng vss 50f
Cwbp bp vss 50f
Cwbs bs vss 150f
Cwbsp bsp vss 150f
Cwnd nd vss 30f
.ends bias
