* divider testbench
.include header.spice
.include cells.spice
.include circuits/divider.spice
.option method=trap

* SUPPLIES
Vsup vdd 0 {vdd}
Vdiv vdiv 0 {vdd}

* CLOCK SOURCE AND DRIVER
Vclk src 0 pulse(0 {vdd} 0 40p 40p 168p 416.667p)
Xp1 mid src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1 mid src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 ck mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xn2 ck mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DEVICE UNDER TEST
Xdut vdiv 0 ck fb divider

* PFD INPUT AS LOAD
Xp3 fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xn3 fbb fb 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

.control
let vs = @vsup[dc]
let th = vs/2
let freq_req = 3.1e9
if vs < 1.75
  let freq_req = 2.9e9
end
if vs > 1.85
  let freq_req = 3.3e9
end
let ok_nom = 0
let ok_req = 0
let freq_top = 0
let failed = 0
let power_mw = 0
let freq = 0
let per = 0

* The required frequency of every corner is a point of the sweep.
foreach fghz 2.4 2.9 3.1 3.3 3.8 4.4 5.0
  let freq = $fghz*1e9
  let per = 1/freq
  let width = per/2 - 40e-12
  let tmax = per/100
  let tstop = 5*24*per
  alter @vclk[pulse] = [ 0 $&vs 0 40p 40p $&width $&per ]
  tran $&tmax $&tstop 0 $&tmax

  let t_first = -1
  let t_last = -1
  meas tran t_first when v(fb)=$&const.th rise=2
  meas tran t_last when v(fb)=$&const.th rise=4
  let edges = 0
  let good = 0
  if t_first > 0 and t_last > t_first
    let n = length(time)
    let level = v(ck) gt const.th
    let rising = level[1,n-1]*(1-level[0,n-2])
    let tpoint = time[1,n-1]
    let inside = (tpoint gt t_first)*(tpoint le t_last)
    let edges = mean(rising*inside)*length(rising)
    let fb_periods = (t_last - t_first)/const.per
    if edges = 48
      if abs(fb_periods - 48) < 0.5
        let good = 1
      end
    end
  end
  echo "f = $fghz GHz  ck edges in two fb periods = $&edges  pass = $&good"

  if abs(const.freq - 2.4e9) < 1e6
    let const.ok_nom = good
    if good = 1
      let pdd = -i(vdiv)*const.vs
      meas tran p_avg avg pdd from=$&t_first to=$&t_last
      let const.power_mw = p_avg*1e3
    end
  end
  if abs(const.freq - const.freq_req) < 1e6
    let const.ok_req = good
  end
  if good = 1
    if const.failed = 0
      let const.freq_top = const.freq
    end
  else
    let const.failed = 1
  end
  destroy all
end

let div_ok = ok_nom*ok_req
let f_max_ghz = freq_top/1e9
echo "required frequency at this corner = $&freq_req"
echo "div_ok = $&div_ok"
echo "f_max_ghz = $&f_max_ghz"
echo "power_mw = $&power_mw"
.endc
.end
