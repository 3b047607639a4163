* Level-triggered monostable
.subckt monostable trig o15 lin pulse pd vdda vss
XGpdb pdb pd vdda vss sg13g2_inv_1

* lockout: fire only while trig is high and no edge is in flight
* o15 is the inverted last tap, so idle = T XOR tap15 = T XNOR o15
XGidle idle t o15 vdda vss sg13g2_xnor2_1
XGfire fire trig idle vdda vss sg13g2_and2_1

* toggle, reset to T = 0 in power-down
XFt t tb fire tb pdb vdda vss sg13g2_dfrbp_1

* line driver: the same gate as the replica's clock enable, so T_p matches the replica delay
XGdrv lin t vdda vdda vss sg13g2_and2_1

* pulse = T XNOR tap15 = T XOR o15, high while the edge travels
XGpulse pulse t o15 vdda vss sg13g2_xor2_1
.ends monostable
