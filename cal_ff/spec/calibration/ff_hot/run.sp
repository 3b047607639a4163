* run at ff, 1.32 V, 85 C, res bcs, cap bcs, hbt bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp 85
.param vdd=1.32
.param vddd=1.32
.include cells.spice
.subckt delaystage in out bs bsp vdda vss
XMps sp bsp vdda vdda sg13_lv_pmos w=8u l=0.8u as=2.32p ad=2.32p ps=16.6u pd=16.6u
XMp out in sp vdda sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn out in sn vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMns sn bs vss vss sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends delaystage
.subckt isolation in out vdda vss
XMp out in vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn out in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends isolation
.subckt pfm_logic_sim clk rst_n early  sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15  sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15  dout0 dout1 dout2 dout3 dout4 dvalid  code0 code1 code2 code3 code4 code5 code6 cal_en vss
aadc [ %vd(clk vss) %vd(rst_n vss) %vd(early vss) %vd(sn15 vss) %vd(sn14 vss)  %vd(sn13 vss) %vd(sn12 vss) %vd(sn11 vss) %vd(sn10 vss) %vd(sn9 vss)  %vd(sn8 vss) %vd(sn7 vss) %vd(sn6 vss) %vd(sn5 vss) %vd(sn4 vss)  %vd(sn3 vss) %vd(sn2 vss) %vd(sn1 vss) %vd(sp15 vss) %vd(sp14 vss)  %vd(sp13 vss) %vd(sp12 vss) %vd(sp11 vss) %vd(sp10 vss) %vd(sp9 vss)  %vd(sp8 vss) %vd(sp7 vss) %vd(sp6 vss) %vd(sp5 vss) %vd(sp4 vss)  %vd(sp3 vss) %vd(sp2 vss) %vd(sp1 vss)  ] [ d_clk d_rst_n d_early d_sn15 d_sn14 d_sn13 d_sn12 d_sn11 d_sn10 d_sn9  d_sn8 d_sn7 d_sn6 d_sn5 d_sn4 d_sn3 d_sn2 d_sn1 d_sp15 d_sp14 d_sp13 d_sp12  d_sp11 d_sp10 d_sp9 d_sp8 d_sp7 d_sp6 d_sp5 d_sp4 d_sp3 d_sp2 d_sp1 ] logic_adc
alogic [ d_clk d_rst_n d_early d_sn15 d_sn14 d_sn13 d_sn12 d_sn11 d_sn10 d_sn9  d_sn8 d_sn7 d_sn6 d_sn5 d_sn4 d_sn3 d_sn2 d_sn1 d_sp15 d_sp14 d_sp13 d_sp12  d_sp11 d_sp10 d_sp9 d_sp8 d_sp7 d_sp6 d_sp5 d_sp4 d_sp3 d_sp2 d_sp1  ] [ d_cal_en d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0  d_dvalid d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 ] logic_rtl
adac [ d_cal_en d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0  d_dvalid d_dout4 d_dout3 d_dout2 d_dout1 d_dout0  ] [ %vd(cal_en vss) %vd(code6 vss) %vd(code5 vss) %vd(code4 vss)  %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss) %vd(dvalid vss)  %vd(dout4 vss) %vd(dout3 vss) %vd(dout2 vss) %vd(dout1 vss) %vd(dout0 vss) ] logic_dac
.model logic_adc adc_bridge (in_low={vddd/2} in_high={vddd/2} rise_delay=5p fall_delay=5p)
.model logic_rtl d_cosim (simulation="ivlng" delay=10p  sim_args=["../../../../../../build/logic/pfm_logic_cosim.vvp"])
.model logic_dac dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2}  t_rise=30p t_fall=30p)
.ends pfm_logic_sim
.param tmeas=150n tlate=10u cycles=1000 restart=20u recycles=1
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbiassup biassup 0 {vdd}
ibias biassup ibias 10u
ribias biassup ibias 1meg
vclksup clksup 0 {vddd}
vclk clk0 0 sin({vddd/2} {vddd/2} 500meg 0.38n 0 -90)
rclk clk0 clkin 50
XGclk1 clkb1 clkin clksup 0 sg13g2_inv_2
XGclk2 clkr1 clkb1 clksup 0 sg13g2_inv_2
vclken clken 0 pwl(0 {vddd} {2n*cycles+0.5n} {vddd} {2n*cycles+0.55n} 0  {restart+0.5n} 0 {restart+0.55n} {vddd} {restart+2n*recycles+0.5n} {vddd} {restart+2n*recycles+0.55n} 0)
XGclk3 clk clkr1 clken clksup 0 sg13g2_and2_2
vpd pd0 0 pwl(0 {vddd} 2n {vddd} 2.05n 0)
rpd pd0 pd 50
vtrigp trigp0 0 pwl(0 0 40n 0 40.05n {vdd} 100n {vdd} 100.05n 0  {tmeas+6n} 0 {tmeas+6.05n} {vdd} {tmeas+6.5n} {vdd} {tmeas+6.55n} 0  {tmeas+14n} 0 {tmeas+14.05n} {vdd} {tmeas+14.5n} {vdd} {tmeas+14.55n} 0  {tlate+6n} 0 {tlate+6.05n} {vdd} {tlate+6.5n} {vdd} {tlate+6.55n} 0  {tlate+14n} 0 {tlate+14.05n} {vdd} {tlate+14.5n} {vdd} {tlate+14.55n} 0)
rtrigp trigp0 trigp 200
vtrign trign1 0 pulse(0 {vdd} 44n 50p 50p 0.45n 8n 13)
vtrignm trign0 trign1 pwl(0 0  {tmeas+10n} 0 {tmeas+10.05n} {vdd} {tmeas+10.5n} {vdd} {tmeas+10.55n} 0  {tmeas+18n} 0 {tmeas+18.05n} {vdd} {tmeas+18.5n} {vdd} {tmeas+18.55n} 0  {tlate+10n} 0 {tlate+10.05n} {vdd} {tlate+10.5n} {vdd} {tlate+10.55n} 0  {tlate+18n} 0 {tlate+18.05n} {vdd} {tlate+18.5n} {vdd} {tlate+18.55n} 0)
rtrign trign0 trign 200
vx x0 0 0.3
rxp x0 xp 50
rxn x0 xn 50
Xbias ibias ng bp bs bsp nd code0 code1 code2 code3 code4 code5 code6 pd vdda 0 bias
vrext rext0 0 pwl(0 0 {tmeas} 0 {tmeas+0.05n} {vddd} {tmeas+4.5n} {vddd} {tmeas+4.55n} 0)
rrext rext0 rext 1k
XGren ren cal_en rext vddd_sw 0 sg13g2_or2_1
Xrep clk_g ren rlin ro15 early vddd_sw vdda 0 replica
Xrline rlin ro1 ro2 ro3 ro4 ro5 ro6 ro7 ro8 ro9 ro10 ro11 ro12 ro13 ro14 ro15 bs bsp vdda 0 delayline
Xmonop trigp op15 linp pulsep pd vdda 0 monostable
Xlinep linp op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15 bs bsp vdda 0 delayline
Xsinkp xp pulsep ng nd pd vdda 0 sink
Xmonon trign on15 linn pulsen pd vdda 0 monostable
Xlinen linn on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 bs bsp vdda 0 delayline
Xsinkn xn pulsen ng nd pd vdda 0 sink
XFsp sp15 clk_g op15 vddd_sw vddd_sw 0 sg13g2_dfrbpq_1
Cwsp op15 0 4.5f
XFsn sn15 clk_g on15 vddd_sw vddd_sw 0 sg13g2_dfrbpq_1
Cwsn on15 0 4.5f
Xpower pd clk clk_g rst_n ld0 ld1 ld2 ld3 ld4 ldv dout0 dout1 dout2 dout3 dout4 dvalid  vddd vddd_sw 0 power
Xlogic clk_g rst_n early 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0  ld0 ld1 ld2 ld3 ld4 ldv code0 code1 code2 code3 code4 code5 code6 cal_en 0 pfm_logic_sim
Cswload vddd_sw 0 4p
Rswload vddd_sw 0 550
.options reltol=1e-3 abstol=1e-10 vntol=1e-5 klu
.control
set num_threads=1
set xtrtol=7
save v(vddd) v(pd) v(cal_en) v(pulsep) v(pulsen) v(linp) v(op15) v(linn) v(on15) v(rlin) v(ro15)  v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
tran 20p 172n 0 50p
let finished = 0
let finished = time[length(time)-1] ge 171.9n
if finished eq 0
echo "calibration transient stopped early"
quit 1
end
let ts = 2n
let half = v(vddd)[0]/2
meas tran cal_end when v(cal_en)=$&half fall=1
let ended = 0
let ended = cal_end lt 150n
if ended eq 0
echo "the calibration is still running at 150 ns"
quit 1
end
foreach side p n
meas tran first_$side trig v(pulse$side) val=$&half rise=1 td=150n targ v(pulse$side) val=$&half fall=1 td=150n
meas tran second_$side trig v(pulse$side) val=$&half rise=2 td=150n targ v(pulse$side) val=$&half fall=2 td=150n
let tp_ratio_$side = (first_$side + second_$side)/2/ts
end
meas tran launch_p when v(linp)=$&half rise=1 td=150n
meas tran arrival_p when v(op15)=$&half rise=1 td=$&launch_p
meas tran launch_n when v(linn)=$&half rise=1 td=150n
meas tran arrival_n when v(on15)=$&half rise=1 td=$&launch_n
meas tran launch_r when v(rlin)=$&half rise=1 td=150n
meas tran arrival_r when v(ro15)=$&half rise=1 td=$&launch_r
let delay_p = arrival_p - launch_p
let delay_n = arrival_n - launch_n
let delay_r = arrival_r - launch_r
let replica_line_p_pct = (delay_p - delay_r)/ts*100
let replica_line_n_pct = (delay_n - delay_r)/ts*100
let replica_ts = delay_r/ts
let calibrated_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
let calibrated_code = calibrated_code + weight*(v(code$bit)[length(time)-1] gt half)
let weight = 2*weight
end
print tp_ratio_p
print tp_ratio_n
print replica_line_p_pct
print replica_line_n_pct
print calibrated_code
print replica_ts
rusage time
.endc
.param vdd=1.32
.param vddd=1.32
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
