Offset, pulse width and lockout slack of both loops after the real calibration
.include cells/loop.spice
.include cells/loops.spice
.include benches/include/logic_cosim.spice

* Both loops, bias, replica, power block and logic, released at 2 ns, one mismatch sample a run. The
* loops run at zero input through the calibration, as after a wake-up, and their duties (the offset)
* and pulse widths are taken from 150 to 190 ns.
* At 190 ns each input steps to +90 % of its loop's full scale (0.585 V on both sides: each loop is
* judged on its own, so the pair leaves its differential range for this step), and the lockout
* slack is taken at every re-arm from 215 to 295 ns, about 40 cycles.
.param vinp=0.45 vinn=0.45
.include benches/include/stimulus.spice
vstepp inp0 0 pwl(0 0.45 190n 0.45 191n 0.585)
rstepp inp0 inp 50
vstepn inn0 0 pwl(0 0.45 190n 0.45 191n 0.585)
rstepn inn0 inn 50

vpd pd0 0 pwl(0 {vddd} 2n {vddd} 2.05n 0)
rpd pd0 pd 50

* A bench gate enables the replica again for one launch at 152 ns, so its delay at the final code
* can be compared with the lines'.
vrext rext0 0 pwl(0 0 152n 0 152.05n {vddd} 156.5n {vddd} 156.55n 0)
rrext rext0 rext 1k
XGren ren cal_en rext vddd_sw 0 sg13g2_or2_1

Xloops inp inn vthr ibias pd clk_g ren early code0 code1 code2 code3 code4 code5 code6
+ op1 op2 op3 op4 op5 op6 op7 op8 op9 op10 op11 op12 op13 op14 op15
+ on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15
+ xp xn pulsep pulsen vddd_sw vdda 0 loops
Xpower pd clk clk_g rst_n ld0 ld1 ld2 ld3 ld4 ldv dout0 dout1 dout2 dout3 dout4 dvalid
+ vddd vddd_sw 0 power
Xlogic clk_g rst_n early 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ld0 ld1 ld2 ld3 ld4 ldv code0 code1 code2 code3 code4 code5 code6 cal_en 0 pfm_logic_sim

.include benches/include/sampler_loads.spice

.options reltol=1e-3 abstol=1e-10 vntol=1e-5 klu
.control
set num_threads=1
* With the logic's XSPICE devices ngspice lowers trtol from 7 to 1, which doubled the time
* points; keep the time-step control of the analog-only benches.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(vddd) v(vdda) v(xp) v(vthr) v(cal_en) v(pulsep) v(pulsen) v(xloops.xp.lin) v(op15) v(xloops.xn.lin) v(on15)
+ v(xloops.rlin) v(xloops.ro15) v(xloops.xp.trig) v(xloops.xp.xmono.idle) v(xloops.xn.trig)
+ v(xloops.xn.xmono.idle) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
* 50 ps largest step: the widths and delays are measured here, at the simulator's own time points.
* At 100 ps single widths scattered by 1.5 % and their mean ran 1.4 % long (wakeup bench, tt).
tran 20p 296n 0 50p
let finished = 0
let finished = time[length(time)-1] ge 295.9n
if finished eq 0
  echo "offset transient stopped early"
  quit 1
end
wrdata offset.txt v(vdda) v(xp) v(vthr) v(pulsep) v(pulsen) v(xloops.xp.trig) v(xloops.xp.xmono.idle) v(xloops.xn.trig) v(xloops.xn.xmono.idle)
let ts = 2n
let half = v(vddd)[0]/2
let halfa = v(vdda)[0]/2

* check that the calibration ended before the widths are taken
meas tran cal_end when v(cal_en)=$&half fall=1
let ended = 0
let ended = cal_end lt 150n
if ended eq 0
  echo "the calibration is still running at 150 ns"
  quit 1
end

* mean width of the pulses of each side that rise after 150 ns and fall before 190 ns
foreach side p n
  let tp_count = 0
  let tp_sum = 0
  let tp_more = 1
  while tp_more > 0.5
    let tp_index = tp_count + 1
    let tp_rise = -1
    meas tran tp_rise when v(pulse$side)=$&halfa rise=$&tp_index td=150n
    let tp_fall = -1
    if tp_rise > 0
      meas tran tp_fall when v(pulse$side)=$&halfa fall=1 td=$&tp_rise
    end
    let tp_more = 0
    if tp_fall > 0
      if tp_fall < 190n
        let tp_sum = tp_sum + tp_fall - tp_rise
        let tp_count = tp_count + 1
        let tp_more = 1
      end
    end
  end
  if tp_count < 2
    echo "fewer than two whole $side pulses from 150 to 190 ns"
    quit 1
  end
  let tp_ratio_$side = tp_sum/tp_count/ts
  let pulses_$side = tp_count
end

* line delays of rising launches after 150 ns, the loop lines against the replica at the same code
meas tran launch_p when v(xloops.xp.lin)=$&halfa rise=1 td=150n
meas tran arrival_p when v(op15)=$&halfa rise=1 td=$&launch_p
meas tran launch_n when v(xloops.xn.lin)=$&halfa rise=1 td=150n
meas tran arrival_n when v(on15)=$&halfa rise=1 td=$&launch_n
meas tran launch_r when v(xloops.rlin)=$&halfa rise=1 td=150n
meas tran arrival_r when v(xloops.ro15)=$&halfa rise=1 td=$&launch_r
let delay_p = arrival_p - launch_p
let delay_n = arrival_n - launch_n
let delay_r = arrival_r - launch_r
let replica_line_p_pct = (delay_p - delay_r)/ts*100
let replica_line_n_pct = (delay_n - delay_r)/ts*100
let replica_ts = delay_r/ts

* read the frozen code
let calibrated_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  let calibrated_code = calibrated_code + weight*(v(code$bit)[length(time)-1] gt half)
  let weight = 2*weight
end

print tp_ratio_p
print tp_ratio_n
print pulses_p
print pulses_n
print replica_line_p_pct
print replica_line_n_pct
print calibrated_code
print replica_ts
rusage time
.endc
.end
