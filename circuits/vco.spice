.include circuits/tank_buses.spice

.subckt vco vdd vss vctrl bank4 bank3 bank2 bank1 bank0 i_vco i_tap tap_pre outp outn
xcore vdd vss outp outn i_vco tap_pre lc_core
xcoil outp outn vss coil

* TANK AND ITS BUSES
* The tank's extraction is capacitance only, so the resistance of its outp and outn buses between
* the coil's feed and the capacitor groups is carried here, computed from the layout's geometry.
xbuses outp outn tank_p tank_n tank_buses
xtank vdd vss tank_p tank_n vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b tank

* VARACTOR TAPS
xtaps vdd vss i_tap tap_pre vtap tap_b tapref
.ends vco
