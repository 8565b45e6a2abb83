.subckt vco vdd vss vctrl bank4 bank3 bank2 bank1 bank0 i_vco outp outn
xcore vdd vss outp outn i_vco lc_core
xtank vdd vss outp outn vctrl bank4 bank3 bank2 bank1 bank0 tank
xcoil outp outn vss coil

.ends vco
