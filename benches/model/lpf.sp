* model_lpf: filter resistor and capacitors from the admittance at three temperatures or the corner's own
.include header.spice
.include cells.spice
* blocks_temps.spice gives either all three temperatures or the corner's own alone.
.include blocks_temps.spice
.csparam temps_all_cs={temps_all}
.csparam temp_own_cs={temp_own}

* FILTER HELD AT VDD/2
vf vctrl 0 dc {vdd/2} ac 1
xlpf vctrl 0 lpf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach celsius -40 27 125
  if temps_all_cs > 0 or temp_own_cs = $celsius
    option temp=$celsius
    ac dec 4 1k 100meg
    let yr = real(-i(vf))
    let yi = imag(-i(vf))
    let temp_c = yr*0 + $celsius
    wrdata lpf_ac.txt yr yi temp_c
    destroy all
  end
end
rusage totcputime
.endc
.end
