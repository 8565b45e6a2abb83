* bus_rc: the drawn tank alone, driven differentially at 2.4 GHz, with and without its buses, beside Magic's resistance extraction
.include build/bus_rc/header.spice
.include build/pex/tank.spice
.include build/bus_rc/tank_rc.spice
.include circuits/tank_buses.spice

* SUPPLY, CODE 12 AND VCTRL
vdd vdd 0 {vdd}
vctrl vctrl 0 0.9
vb4 bank4 0 0
vb3 bank3 0 {vdd}
vb2 bank2 0 {vdd}
vb1 bank1 0 0
vb0 bank0 0 0

* TANKS
* Every tank's outputs float at DC behind capacitors, so 1 GOhm to mid-supply sets them. It adds about
* a milliohm of series resistance at 34 Ohm.
vmid mid 0 {vdd/2}

xbuses outp_buses outn_buses pin_p pin_n tank_buses
xtank_buses vdd 0 pin_p pin_n vctrl bank4 bank3 bank2 bank1 bank0 tank
rmid_buses_p outp_buses mid 1g
rmid_buses_n outn_buses mid 1g
idrive_buses outn_buses outp_buses dc 0 ac 1

xtank_c vdd 0 outp_c outn_c vctrl bank4 bank3 bank2 bank1 bank0 tank
rmid_c_p outp_c mid 1g
rmid_c_n outn_c mid 1g
idrive_c outn_c outp_c dc 0 ac 1

xtank_rc vdd 0 outp_rc outn_rc vctrl bank4 bank3 bank2 bank1 bank0 tank_rc
rmid_rc_p outp_rc mid 1g
rmid_rc_n outn_rc mid 1g
idrive_rc outn_rc outp_rc dc 0 ac 1

.control
ac lin 1 2.4e9 2.4e9
foreach tank buses c rc
  let z = v(outp_{$tank}) - v(outn_{$tank})
  let r_ohm = real(z)
  let q = -imag(z)/real(z)
  let c_pf = -1e12/(2*pi*2.4e9*imag(z))
  echo "bus_rc $tank r_ohm=$&r_ohm q=$&q c_pf=$&c_pf"
end
.endc
.end
