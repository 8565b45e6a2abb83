* model_lpf: filter resistor and capacitors from the admittance at three temperatures
.include header.spice
.include cells.spice

* FILTER HELD AT VDD/2
vf vctrl 0 dc {vdd/2} ac 1
xlpf vctrl 0 lpf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
foreach celsius -40 27 125
  option temp=$celsius
  ac dec 4 1k 100meg
  let yr = real(-i(vf))
  let yi = imag(-i(vf))
  let temp_c = yr*0 + $celsius
  wrdata lpf_ac.txt yr yi temp_c
  destroy all
end
rusage totcputime
.endc
.end
