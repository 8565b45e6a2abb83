Replica buffer loop gain of the charge pump
.include header.spice
.include cells.spice

* SUPPLY, BIAS AND LEVELS
* Each pump core has a bias block of its own, because every bias output is a single sink.
vdd vdd 0 {vdd}
vpd pd 0 0
vhi hi 0 {vdd}
vlo lo 0 0
vin vin 0 0.9

* LOOP BREAK
* The buffer's feedback input gets vctrl's DC level through 1 GH and the test signal through
* 1 F, so the loop is open above a few Hz with the real loads on both sides of the break.
* Loop gain is -v(rep)/v(fbk).
vinj inj 0 dc 0 ac 1

* NORMAL OPERATION
* Code 63, both switches steering into the replica.
xb1 vdd 0 pd vdd i_cp_1 i_amp_1 vdd vdd vdd bias
x1 vdd 0 lo hi lo hi vin i_cp_1 i_amp_1 hi hi hi hi hi hi hi lo lo hi vin rep_1 fbk_1 pump_core
l1 rep_1 fbk_1 1g
c1 fbk_1 inj 1

* NORMAL OPERATION WITH DN ON
* The replica node gets the whole UP current, so the output device runs at its lowest current.
xb2 vdd 0 pd vdd i_cp_2 i_amp_2 vdd vdd vdd bias
x2 vdd 0 lo hi hi lo vin i_cp_2 i_amp_2 hi hi hi hi hi hi hi lo lo hi vin rep_2 fbk_2 pump_core
l2 rep_2 fbk_2 1g
c2 fbk_2 inj 1

* PRESET ON THE FILTER
* The tank's capacitance on vctrl stands as a MIM capacitor, 2 pF in one copy and 4 pF in the
* other, with the 50 fF wire estimate.
xb3 vdd 0 pd vdd i_cp_3 i_amp_3 vdd vdd vdd bias
x3 vdd 0 lo hi lo hi vctrl_3 i_cp_3 i_amp_3 hi hi hi hi hi hi lo hi hi lo vin rep_3 fbk_3 pump_core
xf3 vctrl_3 0 lpf
xt3 vctrl_3 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
cw3 vctrl_3 0 50f
l3 rep_3 fbk_3 1g
c3 fbk_3 inj 1

xb4 vdd 0 pd vdd i_cp_4 i_amp_4 vdd vdd vdd bias
x4 vdd 0 lo hi lo hi vctrl_4 i_cp_4 i_amp_4 hi hi hi hi hi hi lo hi hi lo vin rep_4 fbk_4 pump_core
xf4 vctrl_4 0 lpf
xt4 vctrl_4 0 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
cw4 vctrl_4 0 50f
l4 rep_4 fbk_4 1g
c4 fbk_4 inj 1

.control
set noaskquit

* RESULTS KEPT ACROSS ANALYSES
setplot const
let pm_min = 1000
let pm = 0
let fc = 0
let margins = vector(12)
let crossings = vector(12)
let slot = 0

* MARGIN OVER VCTRL
foreach level 0.4 0.9 1.4
  alter vin dc = $level
  ac dec 20 1 3g
  let f = real(frequency)
  let n = length(f)
  foreach copy 1 2 3 4
    if $copy eq 1
      set mode = run
    end
    if $copy eq 2
      set mode = run_dn
    end
    if $copy eq 3
      set mode = preset_2pf
    end
    if $copy eq 4
      set mode = preset_4pf
    end
    let loop = -v(rep_{$copy})/v(fbk_{$copy})
    let gain = db(loop)
    let phase = 180/pi*cph(loop)
    if abs(phase[0]) > 30
      echo "error: loop $mode at $level V does not start as negative feedback"
      quit 1
    end
    let k = 0
    let cross = -1
    while k < n - 1
      let next = k + 1
      if cross < 0
        if gain[k] >= 0
          if gain[next] < 0
            let cross = k
          end
        end
      end
      let k = next
    end
    if cross < 0
      echo "error: loop $mode at $level V has no unity-gain crossing"
      quit 1
    end
    let next = cross + 1
    let above = vecmax(gain[next,n-1])
    if above >= 0
      echo "error: loop $mode at $level V crosses unity gain more than once"
      quit 1
    end
    let share = gain[cross]/(gain[cross] - gain[next])
    let fc = f[cross]*(f[next]/f[cross])^share
    let pm = 180 + phase[cross] + share*(phase[next] - phase[cross])
    if pm < pm_min
      let pm_min = pm
    end
    let margins[slot] = pm
    let crossings[slot] = fc
    let slot = slot + 1
  end
end

* FIGURES
* Printed last, because ngspice's notes on stderr can split a line that is still buffered.
let slot = 0
foreach tag 0v4 0v9 1v4
  foreach mode run run_dn preset_2pf preset_4pf
    let a = margins[slot]
    let b = crossings[slot]
    echo "replica_pm_{$mode}_{$tag}_deg = $&a"
    echo "replica_fc_{$mode}_{$tag}_hz = $&b"
    let slot = slot + 1
  end
end
echo "replica_pm_min_deg = $&pm_min"
.endc
.end
