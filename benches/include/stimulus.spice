* Bench sources for the macro pins
* VINP and VINN come from .param vinp and vinn in the deck, through 50 ohm.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* IBIAS as 10 uA in parallel with 1 MOhm, from its own supply so that it is not counted as VDDA current
vbiassup biassup 0 {vdd}
ibias biassup ibias 10u
ribias biassup ibias 1meg

* VTHR through 1 kOhm
vthr vthr0 0 0.3
rthr vthr0 vthr 1k

vinp vinp0 0 {vinp}
rinp vinp0 vinp 50
vinn vinn0 0 {vinn}
rinn vinn0 vinn 50
