* divider testbench
.include header.spice
.include cells.spice
.include circuits/divider.spice
.option method=trap

* REQUIRED FREQUENCY
* 1.15 times the corner's top oscillator frequency (tuning bench, schematic: 2.774 GHz at ss,
* 2.862 GHz at tt, 2.953 GHz at ff). The coil's Q is the one corner parameter that names the
* corner, so a header with any other Q leaves the bench without a verdict.
.param f_top = {coil_q == 10 ? 2.774e9 : coil_q == 11 ? 2.862e9 : coil_q == 12 ? 2.953e9 : 0}
.csparam freq_req = {1.15*f_top}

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
set num_threads=1
let vs = @vsup[dc]
let th = vs/2
let ok_nom = 0
let ok_req = 0
let freq_top = 0
let failed = 0
let power_mw = 0
let freq = 0
let per = 0

* FREQUENCY SWEEP
* The corner's required frequency is the second point, and the sweep goes on to find the top.
let points = vector(5)
let points[0] = 2.4e9
let points[1] = freq_req
let points[2] = 3.8e9
let points[3] = 4.4e9
let points[4] = 5.0e9
let k = 0
if freq_req <= 0
  let k = 5
end
while k < 5
  let const.freq = const.points[k]
  let const.per = 1/const.freq
  let width = const.per/2 - 40e-12
  let tmax = const.per/100
  let tstop = 5*24*const.per
  alter @vclk[pulse] = [ 0 $&const.vs 0 40p 40p $&width $&const.per ]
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
  let fghz = const.freq/1e9
  echo "f = $&fghz GHz  ck edges in two fb periods = $&edges  pass = $&good"

  if const.k = 0
    let const.ok_nom = good
    if good = 1
      let pdd = -i(vdiv)*const.vs
      let p_avg = -1
      meas tran p_avg avg pdd from=$&t_first to=$&t_last
      let const.power_mw = p_avg*1e3
    end
  end
  if const.k = 1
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
  let k = k + 1
end

* FIGURES
if freq_req > 0
  let div_ok = ok_nom*ok_req
  let f_req_ghz = freq_req/1e9
  let f_max_ghz = freq_top/1e9
  echo "f_req_ghz = $&f_req_ghz"
  echo "div_ok = $&div_ok"
  echo "f_max_ghz = $&f_max_ghz"
  echo "power_mw = $&power_mw"
else
  echo "coil_q names no corner of the specification, so no required frequency"
end
.endc
.end
