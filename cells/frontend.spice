* PFM loop front end
.subckt frontend vin x vss
* R = 4 kOhm sets R*I near 0.6 V with the sink's 145 uA; 1 um wide for matching and 1/f
XR1 vin x vss rppd w=1u l=15.6u
* C = 10 pF gives RC = 40 ns and 16..31 mV ripple at X
XC1 x vss cap_cmim w=81.6u l=81.6u
* X wire from R, C, comparator and sink (leaves when drawn)
Cwx x vss 20f
.ends frontend
