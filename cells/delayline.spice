* Starved 15-tap delay line
.subckt delaystage in out bs bsp vdda vss
* long starving devices, so that their threshold mismatch, which sets the line-to-line spread of
* T_p, averages over 15 stages to under 1 % of Ts
* The PMOS is kept at W/L 10, because a narrower one left bsp at 0.16 V at ss_cold and code 0,
* too low for the NMOS mirror that feeds the bsp diode.
XMps sp bsp vdda vdda sg13_lv_pmos w=8u l=0.8u as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMp out in sp vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn out in sn vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* The NMOS has the gate area of the first 2.8/0.35 um device. At 2/1 um the 45 gates, held at VDDA
* in power-down, drew 0.2 uA more tunnelling current at ff_hot, over the power-down row.
XMns sn bs vss vss sg13_lv_nmos w=1.4u l=0.7u as=0.406p ad=0.406p ps=3.38u pd=3.38u
.ends delaystage

.subckt isolation in out vdda vss
* smallest inverter that drives a sampler D pin and its wire in 30 ps
XMp out in vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn out in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends isolation

.subckt delayline in o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 bs bsp vdda vss
x1 in t1 bs bsp vdda vss delaystage
x2 t1 t2 bs bsp vdda vss delaystage
x3 t2 t3 bs bsp vdda vss delaystage
x4 t3 t4 bs bsp vdda vss delaystage
x5 t4 t5 bs bsp vdda vss delaystage
x6 t5 t6 bs bsp vdda vss delaystage
x7 t6 t7 bs bsp vdda vss delaystage
x8 t7 t8 bs bsp vdda vss delaystage
x9 t8 t9 bs bsp vdda vss delaystage
x10 t9 t10 bs bsp vdda vss delaystage
x11 t10 t11 bs bsp vdda vss delaystage
x12 t11 t12 bs bsp vdda vss delaystage
x13 t12 t13 bs bsp vdda vss delaystage
x14 t13 t14 bs bsp vdda vss delaystage
x15 t14 t15 bs bsp vdda vss delaystage

* isolation inverters, one per tap
xi1 t1 o1 vdda vss isolation
xi2 t2 o2 vdda vss isolation
xi3 t3 o3 vdda vss isolation
xi4 t4 o4 vdda vss isolation
xi5 t5 o5 vdda vss isolation
xi6 t6 o6 vdda vss isolation
xi7 t7 o7 vdda vss isolation
xi8 t8 o8 vdda vss isolation
xi9 t9 o9 vdda vss isolation
xi10 t10 o10 vdda vss isolation
xi11 t11 o11 vdda vss isolation
xi12 t12 o12 vdda vss isolation
xi13 t13 o13 vdda vss isolation
xi14 t14 o14 vdda vss isolation
xi15 t15 o15 vdda vss isolation

* tap wires between stages (leave when drawn)
Cw1 t1 vss 0.5f
Cw2 t2 vss 0.5f
Cw3 t3 vss 0.5f
Cw4 t4 vss 0.5f
Cw5 t5 vss 0.5f
Cw6 t6 vss 0.5f
Cw7 t7 vss 0.5f
Cw8 t8 vss 0.5f
Cw9 t9 vss 0.5f
Cw10 t10 vss 0.5f
Cw11 t11 vss 0.5f
Cw12 t12 vss 0.5f
Cw13 t13 vss 0.5f
Cw14 t14 vss 0.5f
Cw15 t15 vss 0.5f
.ends delayline
