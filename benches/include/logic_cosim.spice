* PFM logic co-simulation

* Include the build stamp first, from the project root: ngspice waits forever on a missing .vvp,
* but stops at once on a missing include.
.include build/logic/pfm_logic_cosim.spice

.subckt pfm_logic_sim clk rst_n early
+ sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15
+ sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
+ dout0 dout1 dout2 dout3 dout4 dvalid
+ code0 code1 code2 code3 code4 code5 code6 cal_en vss

* Listed most significant bit first, as the vectors of pfm_logic_cosim
aadc [ %vd(clk vss) %vd(rst_n vss) %vd(early vss) %vd(sn15 vss) %vd(sn14 vss)
+ %vd(sn13 vss) %vd(sn12 vss) %vd(sn11 vss) %vd(sn10 vss) %vd(sn9 vss)
+ %vd(sn8 vss) %vd(sn7 vss) %vd(sn6 vss) %vd(sn5 vss) %vd(sn4 vss)
+ %vd(sn3 vss) %vd(sn2 vss) %vd(sn1 vss) %vd(sp15 vss) %vd(sp14 vss)
+ %vd(sp13 vss) %vd(sp12 vss) %vd(sp11 vss) %vd(sp10 vss) %vd(sp9 vss)
+ %vd(sp8 vss) %vd(sp7 vss) %vd(sp6 vss) %vd(sp5 vss) %vd(sp4 vss)
+ %vd(sp3 vss) %vd(sp2 vss) %vd(sp1 vss)
+ ] [ d_clk d_rst_n d_early d_sn15 d_sn14 d_sn13 d_sn12 d_sn11 d_sn10 d_sn9
+ d_sn8 d_sn7 d_sn6 d_sn5 d_sn4 d_sn3 d_sn2 d_sn1 d_sp15 d_sp14 d_sp13 d_sp12
+ d_sp11 d_sp10 d_sp9 d_sp8 d_sp7 d_sp6 d_sp5 d_sp4 d_sp3 d_sp2 d_sp1 ] logic_adc

alogic [ d_clk d_rst_n d_early d_sn15 d_sn14 d_sn13 d_sn12 d_sn11 d_sn10 d_sn9
+ d_sn8 d_sn7 d_sn6 d_sn5 d_sn4 d_sn3 d_sn2 d_sn1 d_sp15 d_sp14 d_sp13 d_sp12
+ d_sp11 d_sp10 d_sp9 d_sp8 d_sp7 d_sp6 d_sp5 d_sp4 d_sp3 d_sp2 d_sp1
+ ] [ d_cal_en d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_dvalid d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 ] logic_rtl

adac [ d_cal_en d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_dvalid d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ ] [ %vd(cal_en vss) %vd(code6 vss) %vd(code5 vss) %vd(code4 vss)
+ %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss) %vd(dvalid vss)
+ %vd(dout4 vss) %vd(dout3 vss) %vd(dout2 vss) %vd(dout1 vss) %vd(dout0 vss) ] logic_dac

.model logic_adc adc_bridge (in_low={vddd/2} in_high={vddd/2} rise_delay=5p fall_delay=5p)
* The path is taken from the run folder, six levels below the project root.
* ngspice neither expands $ROOT here nor keeps its case.
.model logic_rtl d_cosim (simulation="ivlng" delay=10p
+ sim_args=["../../../../../../build/logic/pfm_logic_cosim.vvp"])
.model logic_dac dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=30p t_fall=30p)

.ends pfm_logic_sim
