* One PFM loop
.subckt loop vin vthr x pulse o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 ng nd bp bs bsp pd vdda vss
Xfe vin x vss frontend
Xcmp x vthr trig bp pd vdda vss comparator
Xmono trig o15 lin pulse pd vdda vss monostable
Xline lin o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 bs bsp vdda vss delayline
Xsink x pulse ng nd pd vdda vss sink
.ends loop
