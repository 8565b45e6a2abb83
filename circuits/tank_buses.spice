* PLACEHOLDER until layout/bus_resistance.tcl writes this file from the drawn tank's geometry:
* 0.1 ohm a side at typical metal and 27 C, scaled with the corner's metal4 sheet resistance.
.subckt tank_buses feed_p feed_n pin_p pin_n
r_p feed_p pin_p {0.1*rm4/0.047} tc1=3.424e-3
r_n feed_n pin_n {0.1*rm4/0.047} tc1=3.424e-3
.ends tank_buses
