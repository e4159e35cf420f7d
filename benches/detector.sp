quiet-phase detector threshold bench

.param period=20n
.param tref=3n
.param offset=0
.param tfb={tref + offset}

* supplies, the detector on its own source for its current
vsupply vdd 0 {vdd}
vdetector vdddet 0 {vdd}
vground vss 0 0

* reference and feedback, each from a kit inverter as in the loop
* the sources are inverted, so ref and fb rise as their source falls
vrefsource refsource 0 pulse({vdd} 0 {tref} 50p 50p {period/2 - 50p} {period})
vfbsource fbsource 0 pulse({vdd} 0 {tfb} 50p 50p {period/2 - 50p} {period})
xrefp ref refsource vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn ref refsource vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp fb fbsource vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn fb fbsource vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias, enables and pump code 16 through 1 kohm
vhigh high 0 {vdd}
rbias high en 1k
rpump high pumpen 1k
ricp4 high icp4 1k
ricp3 icp3 vss 1k
ricp2 icp2 vss 1k
ricp1 icp1 vss 1k
ricp0 icp0 vss 1k
xbias vdd vss en nbias pbias bias

* pfd into the pump, vctrl held at the Vmid tap
* the source reaches vctrl through 100 ohm and a stand-in for C2, because a source straight on vctrl stopped a run
* with a time step too small at a feedback edge.
xpfd vdd vss ref fb up upb dn dnb pfd
xpump vdd vss up upb dn dnb pumpen icp4 icp3 icp2 icp1 icp0 nbias vctrl pump
vvctrl vctrlsource 0 {vdd / 1.8}
rvctrl vctrlsource vctrl 100
cvctrl vctrl vss 1p

xdut vdddet vss ref up dn late pulse_detector

* top-level routes, and the logic's input on late
cw_ref ref vss 25.1f
cw_fb fb vss 25.1f
cw_up up vss 25.1f
cw_upb upb vss 25.1f
cw_dn dn vss 25.1f
cw_dnb dnb vss 25.1f
cw_late late vss 25.1f

.save v(vdd) v(ref) v(fb) v(late) i(vdetector)
.options klu

* a 20 ps step limit moved the thresholds by under 2 ps against 10 ps at tt, in 60% of the run time
.tran 5p {tref + 2 * period + 0.5n} 0 20p

.control
set num_threads=1

* search settings: seven halvings of the 1 ns span place each threshold within 8 ps, where both thresholds lie
* more than 100 ps inside their rows (272.4 and 277.4 ps at tt in the model bench of 658bd1f, rows at 150 and
* 450 ps); ten halvings took three more trials a side for 1 ps
let span = 1n
let steps = 7
let trials = 2 * steps + 3

* trial 0 is zero offset, then feedback early and feedback late, each an end point at span and the bisection steps
* the search moves the feedback source, but a threshold is the offset measured between ref and fb at the pfd,
* because the detector loads ref and not fb.
let trial = 0
let faults = 0
let lo = 0
let hi = span
let threshold = vector(2)
let hold = vector(2)
let current = vector(3)
while trial lt trials
  let index = trial - 1
  let side = floor(index / (steps + 1))
  let step = index - side * (steps + 1)
  let direction = 2 * side - 1
  let shift = 0
  if trial gt 0
    if step eq 0
      let lo = 0
      let hi = span
      let shift = direction * span
    else
      let shift = direction * (lo + hi) / 2
    end
  end
  let edge = 0
  if trial eq 0 or step eq 0
    let edge = 1
  end
  set edge = $&edge

  alterparam offset = $&shift
  reset
  run

  * cycle 2 is judged, cycle 1 starts the flip-flops from an arbitrary state
  let half = v(vdd)[0] / 2
  let tstart = -1
  let tfall = -1
  let tnext = -1
  meas tran tstart when v(ref)=$&half rise=2
  let tfeedback = -1
  meas tran tfeedback when v(fb)=$&half rise=2
  meas tran tfall when v(ref)=$&half fall=2
  meas tran tnext when v(ref)=$&half rise=3
  let tsample = tfall + 200p
  let atstart = -1
  let atedge = -1
  let athold = -1
  let atnext = -1
  meas tran atstart find v(late) at=$&tstart
  meas tran atedge find v(late) at=$&tfall
  meas tran athold find v(late) at=$&tsample
  meas tran atnext find v(late) at=$&tnext
  let tclear = -1
  let idetector = 1
  if $edge eq 1
    meas tran idetector avg i(vdetector) from=$&tstart to=$&tnext
    if trial gt 0
      meas tran tclear when v(late)=$&half fall=1 from=$&tfall
    end
  end
  set half = $&half
  set tstart = $&tstart
  set tfeedback = $&tfeedback
  set tfall = $&tfall
  set tnext = $&tnext
  set atstart = $&atstart
  set atedge = $&atedge
  set athold = $&athold
  set atnext = $&atnext
  set tclear = $&tclear
  set idetector = $&idetector
  destroy all

  let half = $half
  let timed = $tstart gt 0 and $tfeedback gt 0 and $tfall gt $tstart and $tnext gt $tfall
  let skew = $tfeedback - $tstart
  let sampled = $atstart gt -0.5 and $atedge gt -0.5 and $athold gt -0.5 and $atnext gt -0.5
  if not (timed and sampled)
    echo "trial $&trial: offset $&shift, a measurement failed"
    let faults = faults + 1
  end
  if $atstart gt half or $atnext gt half
    echo "trial $&trial: offset $&shift, late is still high at a rising ref edge"
    let faults = faults + 1
  end
  * raised means high at the falling ref edge and still high 200 ps later, where the logic samples it
  let raised = $atedge gt half and $athold gt half
  echo "trial $&trial: source offset $&shift s, feedback after ref $&skew s, late $&raised"

  * end points
  if trial eq 0
    if raised
      echo "late is raised at zero offset"
      let faults = faults + 1
    end
    if $idetector gt 0
      echo "detector current not measured"
      let faults = faults + 1
    end
    let current[0] = -$idetector
  end
  if trial gt 0 and step eq 0
    if not raised
      echo "late is not raised at $&shift s"
      let faults = faults + 1
    end
    if $tclear lt $tfall or $idetector gt 0
      echo "late does not clear after ref falls at $&shift s"
      let faults = faults + 1
    end
    if skew * direction le 0
      echo "feedback is on the wrong side of ref at $&shift s"
      let faults = faults + 1
    end
    let reach = abs(skew)
    let hold[side] = $tclear - $tfall
    let current[side + 1] = -$idetector
  end

  * bisection
  if trial gt 0 and step gt 0
    if raised
      let hi = (lo + hi) / 2
      let reach = abs(skew)
    else
      let lo = (lo + hi) / 2
    end
  end
  if trial gt 0 and step eq steps
    let threshold[side] = reach
  end
  let trial = trial + 1
end

if faults eq 0
  let threshold_min_ps = vecmin(threshold) * 1e12
  let threshold_max_ps = vecmax(threshold) * 1e12
  let threshold_early_ps = threshold[0] * 1e12
  let threshold_late_ps = threshold[1] * 1e12
  let hold_ps = vecmin(hold) * 1e12
  let current_ua = vecmax(current) * 1e6
  print threshold_min_ps threshold_max_ps threshold_early_ps threshold_late_ps hold_ps current_ua
else
  echo "$&faults faults, no threshold printed"
end
.endc
.end
