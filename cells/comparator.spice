* Continuous-time comparator
.subckt comparator x vthr trig bp pd vdda vss
* tail: 15x the 20 uA bias diode, 300 uA for a 6 nV/rtHz input pair
XMt tail bp top vdda sg13_lv_pmos w=120u l=0.5u ng=12 as=18.9p ad=18.9p ps=69.3u pd=69.3u

* power switch: stacks with the tail and load in power-down to cut their leakage, 10 mV at 375 uA
XMsw top pd vdda vdda sg13_lv_pmos w=60u l=0.13u ng=12 as=9.4p ad=9.4p ps=34.5u pd=34.5u

* input pair: 120 um in moderate inversion, 0.35 um for 1/f area with little drain capacitance
XM1 o1 x tail vdda sg13_lv_pmos w=120u l=0.35u ng=24 as=18.1p ad=18.1p ps=69.5u pd=69.5u
XM2 n2 vthr tail vdda sg13_lv_pmos w=120u l=0.35u ng=24 as=18.1p ad=18.1p ps=69.5u pd=69.5u

* mirror load, diode on the threshold side so o1 falls when x rises
XM3 n2 n2 vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=1.3p ad=1.3p ps=5.7u pd=5.7u
XM4 o1 n2 vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=1.3p ad=1.3p ps=5.7u pd=5.7u

* gain stage: half of a load device against 75 uA, so o1 balances at the diode voltage
XM5 o2 o1 vss vss sg13_lv_nmos w=3u l=0.5u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XM6 o2 bp top vdda sg13_lv_pmos w=30u l=0.5u ng=6 as=5.07p ad=5.07p ps=19.8u pd=19.8u

* hold o2 low in power-down, when the tail and load are off
XM7 o2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* restore full swing, trig held low in power-down
XM8 o3 o2 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM9 o3 o2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XG1 trig o3 pd vdda vss sg13g2_nor2_1
.ends comparator
