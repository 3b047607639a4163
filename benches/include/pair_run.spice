* Both loops and the bias at a fixed starving code, released from power-down at 2 ns
* The code is the one the calibration settles on at the corner, given as .param code.
vpd pd0 0 pwl(0 {vddd} 2n {vddd} 2.05n 0)
rpd pd0 pd 50

vc0 c00 0 {vddd*(floor(code/1)-2*floor(code/2))}
vc1 c10 0 {vddd*(floor(code/2)-2*floor(code/4))}
vc2 c20 0 {vddd*(floor(code/4)-2*floor(code/8))}
vc3 c30 0 {vddd*(floor(code/8)-2*floor(code/16))}
vc4 c40 0 {vddd*(floor(code/16)-2*floor(code/32))}
vc5 c50 0 {vddd*(floor(code/32)-2*floor(code/64))}
vc6 c60 0 {vddd*(floor(code/64)-2*floor(code/128))}
rc0 c00 code0 1k
rc1 c10 code1 1k
rc2 c20 code2 1k
rc3 c30 code3 1k
rc4 c40 code4 1k
rc5 c50 code5 1k
rc6 c60 code6 1k

Xp vinp vthr xp pulsep op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15
+ ng nd bp bs bsp pd vdda 0 loop
Xn vinn vthr xn pulsen on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15
+ ng nd bp bs bsp pd vdda 0 loop
Xbias ibias ng bp bs bsp nd code0 code1 code2 code3 code4 code5 code6 pd vdda 0 bias

.options reltol=1e-3 abstol=1e-10 vntol=1e-5 klu
