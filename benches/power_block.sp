Power block testbench
.include cells/power.spice

* supply
Vvddd vddd 0 {vddd}

* measure references
* The meter load draws vddd over 1 Mohm. The reference supply crosses 95 % of
* vddd exactly 5 ns after PD crosses half of it.
Vmeter meter 0 {vddd}
Rmeter meter 0 1meg
Vreference reference_supply 0 pwl(0 0 46.95n 0 47.95n {vddd})

* clock and power-down sources
* PD falls at 42.9 ns and rises again at 112.9 ns, both in the low phase of
* CLK. CLK starts high because the operating point search fails at ss_cold
* when it starts low.
Vclock clock_source 0 pulse({vddd} 0 0.5n 50p 50p 0.95n 2n)
Rclock clock_source clk 50
Vpd pd_source 0 pwl(0 {vddd} 42.875n {vddd} 42.925n 0 112.875n 0 112.925n {vddd})
Rpd pd_source pd 50

* device under test
Xpower pd clk clk_g rst_n ld0 ld1 ld2 ld3 ld4 ldv dout0 dout1 dout2 dout3 dout4 dvalid vddd vddd_sw 0 power

* switched domain load
* The capacitance is the charge that each cell draws when its supply steps
* from 0 to 1.2 V at tt, divided by 1.2 V. A dfrbpq_1 draws 20.1 fF, and the
* mean of nand2_1, a21oi_1 and xor2_1 is 6.4 fF. The 106 flip-flops (30
* samplers, the replica phase flip-flop and 75 in the logic) give 2.13 pF,
* the 300 gates 1.93 pF, and rails and n-well add an estimated 0.5 pF.
* The active current is the mean supply current of the same cells at 500 MHz
* and tt. A dfrbpq_1 takes 8.1 uA with D static and 21.5 uA when Q toggles
* every cycle, so 14.8 uA at 0.5 toggles per cycle. A nand2_1 with a fanout of
* three takes 2.7 uA at 0.5 output transitions per cycle. The logic's clock
* tree charges 0.45 pF every cycle. The sum of 2.64 mA is drawn by a resistor,
* so it scales with the supply as C V f does. In power-down the resistor holds
* vddd_sw near vss, which gives the header its largest off-state drain voltage.
Cdomain vddd_sw 0 4.6p
Rdomain vddd_sw 0 455

* clock and reset loads
* clk_g drives 35 clock pins (97 fF) and the logic's clock tree input (10 fF)
* over an estimated 400 um of wire (80 fF). rst_n drives the logic's reset
* input over 100 um.
Cclock_g clk_g 0 190f
Creset rst_n 0 25f

* logic outputs
* They are held high in both modes from their own supply. This is the hardest
* case for the isolation, and it reads 4 nA above the collapsed case in
* power-down current at ff_hot.
Vlogic vlogic 0 {vddd}
Xlogic0 ld0 0 vlogic 0 sg13g2_inv_1
Xlogic1 ld1 0 vlogic 0 sg13g2_inv_1
Xlogic2 ld2 0 vlogic 0 sg13g2_inv_1
Xlogic3 ld3 0 vlogic 0 sg13g2_inv_1
Xlogic4 ld4 0 vlogic 0 sg13g2_inv_1
Xlogic_valid ldv 0 vlogic 0 sg13g2_inv_1

* output pin loads
Cdout0 dout0 0 20f
Cdout1 dout1 0 20f
Cdout2 dout2 0 20f
Cdout3 dout3 0 20f
Cdout4 dout4 0 20f
Cdvalid dvalid 0 20f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vddd) v(reference_supply) v(pd) v(clk) v(clk_g) v(rst_n) v(vddd_sw) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dvalid) vvddd#branch vmeter#branch

* measure power-down current from the power-down operating point
* Each CLK edge moves a few fC in and out of vddd. With trapezoidal
* integration the mean of the sampled current is the charge that the simulator
* moved, and at steps of 2 ps it agrees with the static leakage to about 1 nA.
option method=trap
tran 20p 25n 0 2p
option method=gear
let finished = 0
let finished = time[length(time)-1] ge 24.9n
if finished eq 0
  echo "power-down transient stopped early"
  quit 1
end
let supply = v(vddd)[0]
meas tran clock_swing pp v(clk) from=4.5n to=24.5n
let running = 0
let running = clock_swing ge 0.9*supply
if running eq 0
  echo "CLK is not running in the power-down window"
  quit 1
end
foreach source vvddd vmeter
  meas tran mean_$source avg i($source) from=4.5n to=24.5n
  let current_$source = -mean_$source*1e6
end

* check the meter against its known load
let meter_ok = 0
let meter_ok = abs(current_vmeter - supply) le 1e-3*supply
if meter_ok eq 0
  echo "current meter reads $&current_vmeter uA for $&supply uA"
  quit 1
end
let idd_pd_ua = current_vvddd
print idd_pd_ua

* run wake-up, active operation and power-down entry
tran 20p 141n
let finished = 0
let finished = time[length(time)-1] ge 140.9n
if finished eq 0
  echo "wake-up transient stopped early"
  quit 1
end
let supply = v(vddd)[0]
let half = supply/2
let up_level = 0.95*supply
let low_level = 0.1*supply
let high_level = 0.9*supply
let active_start = 80n
let active_end = 112.5n
let pd_start = 120.5n
let pd_end = 140.5n

* measure wake-up
meas tran pd_fall when v(pd)=$&half fall=1
foreach node vddd_sw reference_supply
  meas tran up_$node when v($node)=$&up_level rise=1
  let up_ns_$node = (up_$node - pd_fall)*1e9
end
let timer_ok = 0
let timer_ok = abs(up_ns_reference_supply - 5) le 0.02
if timer_ok eq 0
  echo "up time measure gives $&up_ns_reference_supply ns on the reference, 5 ns expected"
  quit 1
end
meas tran reset_rise when v(rst_n)=$&half rise=1
let vdddsw_up_ns = up_ns_vddd_sw
let rst_release_ns = (reset_rise - pd_fall)*1e9
let rst_margin_ns = rst_release_ns - vdddsw_up_ns
meas tran domain_mean avg v(vddd_sw) from=$&active_start to=$&active_end
let header_drop_mv = (supply - domain_mean)*1e3

* check the clock gate after power-down entry
meas tran clock_swing pp v(clk) from=$&pd_start to=$&pd_end
let running = 0
let running = clock_swing ge high_level
if running eq 0
  echo "CLK is not running after power-down entry"
  quit 1
end
meas tran clkg_peak max v(clk_g) from=$&pd_start to=$&pd_end
let clkg_static = clkg_peak lt low_level

* check reset, clock gate and isolation in both modes
let sequence_ok = 1
meas tran value max v(rst_n) from=0 to=42.5n
let match = 0
let match = value lt low_level
let sequence_ok = sequence_ok and match
meas tran value max v(rst_n) from=$&pd_start to=$&pd_end
let match = 0
let match = value lt low_level
let sequence_ok = sequence_ok and match
let held_start = reset_rise + 0.5n
meas tran value min v(rst_n) from=$&held_start to=$&active_end
let match = 0
let match = value gt high_level
let sequence_ok = sequence_ok and match
meas tran value min v(clk_g) from=$&active_start to=$&active_end
let match = 0
let match = value lt low_level
let sequence_ok = sequence_ok and match
meas tran value max v(clk_g) from=$&active_start to=$&active_end
let match = 0
let match = value gt high_level
let sequence_ok = sequence_ok and match
foreach output dout0 dout1 dout2 dout3 dout4 dvalid
  meas tran value max v($output) from=0 to=42.5n
  let match = 0
  let match = value lt low_level
  let sequence_ok = sequence_ok and match
  meas tran value max v($output) from=$&pd_start to=$&pd_end
  let match = 0
  let match = value lt low_level
  let sequence_ok = sequence_ok and match
  meas tran value min v($output) from=$&active_start to=$&active_end
  let match = 0
  let match = value gt high_level
  let sequence_ok = sequence_ok and match
end

* report figures
print vdddsw_up_ns
print rst_release_ns
print rst_margin_ns
print header_drop_mv
print clkg_static
print sequence_ok
shell python3 $ROOT/tools/run_cpu.py power_block
.endc
.end
