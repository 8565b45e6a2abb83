* bus_rc: the drawn tank alone, driven differentially at 2.4 GHz, with and without its buses, beside Magic's resistance extraction
.include build/bus_rc/header.spice
.include build/pex/tank.spice
.include build/bus_rc/tank_rc.spice
.include build/bus_rc/tank_rc_groups.spice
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

* TAP DRIVE
* Only the tank is drawn here, so an ideal source holds vtap at the reference's nominal 1.45 V for every
* copy, and each ladder sets its own tap_b.
vtap vtap 0 1.45

xbuses outp_buses outn_buses pin_p pin_n tank_buses
xtank_buses vdd 0 pin_p pin_n vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b_buses tank
rmid_buses_p outp_buses mid 1g
rmid_buses_n outn_buses mid 1g
idrive_buses outn_buses outp_buses dc 0 ac 1

xtank_c vdd 0 outp_c outn_c vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b_c tank
rmid_c_p outp_c mid 1g
rmid_c_n outn_c mid 1g
idrive_c outn_c outp_c dc 0 ac 1

xtank_rc vdd 0 outp_rc outn_rc vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b_rc tank_rc
rmid_rc_p outp_rc mid 1g
rmid_rc_n outn_rc mid 1g
idrive_rc outn_rc outp_rc dc 0 ac 1

* MAGIC'S RESISTANCE WITH ONE NET GROUP IDEAL
* Each copy drops the wiring resistance of one group (none: of every net).
xtank_outputs vdd 0 outp_outputs outn_outputs vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b_outputs tank_rc_outputs
rmid_outputs_p outp_outputs mid 1g
rmid_outputs_n outn_outputs mid 1g
idrive_outputs outn_outputs outp_outputs dc 0 ac 1

xtank_switch vdd 0 outp_switch outn_switch vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b_switch tank_rc_switch
rmid_switch_p outp_switch mid 1g
rmid_switch_n outn_switch mid 1g
idrive_switch outn_switch outp_switch dc 0 ac 1

xtank_gates vdd 0 outp_gates outn_gates vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b_gates tank_rc_gates
rmid_gates_p outp_gates mid 1g
rmid_gates_n outn_gates mid 1g
idrive_gates outn_gates outp_gates dc 0 ac 1

xtank_vctrl vdd 0 outp_vctrl outn_vctrl vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b_vctrl tank_rc_vctrl
rmid_vctrl_p outp_vctrl mid 1g
rmid_vctrl_n outn_vctrl mid 1g
idrive_vctrl outn_vctrl outp_vctrl dc 0 ac 1

xtank_vss vdd 0 outp_vss outn_vss vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b_vss tank_rc_vss
rmid_vss_p outp_vss mid 1g
rmid_vss_n outn_vss mid 1g
idrive_vss outn_vss outp_vss dc 0 ac 1

xtank_taps vdd 0 outp_taps outn_taps vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b_taps tank_rc_taps
rmid_taps_p outp_taps mid 1g
rmid_taps_n outn_taps mid 1g
idrive_taps outn_taps outp_taps dc 0 ac 1

xtank_others vdd 0 outp_others outn_others vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b_others tank_rc_others
rmid_others_p outp_others mid 1g
rmid_others_n outn_others mid 1g
idrive_others outn_others outp_others dc 0 ac 1

xtank_none vdd 0 outp_none outn_none vctrl bank4 bank3 bank2 bank1 bank0 vtap tap_b_none tank_rc_none
rmid_none_p outp_none mid 1g
rmid_none_n outn_none mid 1g
idrive_none outn_none outp_none dc 0 ac 1

.control
ac lin 1 2.4e9 2.4e9
foreach tank buses c rc outputs switch gates vctrl vss taps others none
  let z = v(outp_{$tank}) - v(outn_{$tank})
  let r_ohm = real(z)
  let q = -imag(z)/real(z)
  let c_pf = -1e12/(2*pi*2.4e9*imag(z))
  echo "bus_rc $tank r_ohm=$&r_ohm q=$&q c_pf=$&c_pf"
end
.endc
.end
