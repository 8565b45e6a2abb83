.subckt coil outp outn vss
* SERIES BRANCH
* Rs = 2*pi*2.4e9*2e-9/coil_q, split in two so the model stays symmetric
rs_p outp mid_p {3.14159265*2.4e9*2e-9/coil_q}
l1 mid_p mid_n 2n
rs_n mid_n outn {3.14159265*2.4e9*2e-9/coil_q}

* SHUNT TO SUBSTRATE
* 300 Ohm is the lumped spreading resistance of lightly doped substrate under
* a 2 nH spiral. It is well below 1/(w*50f) = 1.3 kOhm, so it costs about 2 % of tank Q.
cp outp sub_p 50f
rsub_p sub_p vss 300
cn outn sub_n 50f
rsub_n sub_n vss 300
.ends coil
