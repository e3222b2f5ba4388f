phase_detector: arbiter and guard offsets, decisions either side of the threshold, decision time, input capacitance and power
.csparam vdd={vdd}
.csparam tref={tref}
.csparam vlock={vlock}

* lead is how much earlier the p input rises than the n input, first for the pair's
* first edges and then for its next two; a_p and a_n pass the same circuit as b_p and b_n
.param lead1_b=0 lead2_b=0 lead1_a=0 lead2_a=0
.param start={tref/4}
.param ramp_rise={detector_rise/0.8} ramp_fall={detector_fall/0.8}
.param e1={start} e2={start+tref} e3={start+2*tref}
.param half={tref/2}
.csparam start={start}
.csparam e2={e2}

vbp b_p 0 pwl(0 0
+ {e1-lead1_b/2-ramp_rise/2} 0 {e1-lead1_b/2+ramp_rise/2} {vlock}
+ {e1-lead1_b/2+half-ramp_fall/2} {vlock} {e1-lead1_b/2+half+ramp_fall/2} 0
+ {e2-lead2_b/2-ramp_rise/2} 0 {e2-lead2_b/2+ramp_rise/2} {vlock}
+ {e2-lead2_b/2+half-ramp_fall/2} {vlock} {e2-lead2_b/2+half+ramp_fall/2} 0
+ {e3-lead2_b/2-ramp_rise/2} 0 {e3-lead2_b/2+ramp_rise/2} {vlock}
+ {e3-lead2_b/2+half-ramp_fall/2} {vlock} {e3-lead2_b/2+half+ramp_fall/2} 0)
vbn b_n 0 pwl(0 0
+ {e1+lead1_b/2-ramp_rise/2} 0 {e1+lead1_b/2+ramp_rise/2} {vlock}
+ {e1+lead1_b/2+half-ramp_fall/2} {vlock} {e1+lead1_b/2+half+ramp_fall/2} 0
+ {e2+lead2_b/2-ramp_rise/2} 0 {e2+lead2_b/2+ramp_rise/2} {vlock}
+ {e2+lead2_b/2+half-ramp_fall/2} {vlock} {e2+lead2_b/2+half+ramp_fall/2} 0
+ {e3+lead2_b/2-ramp_rise/2} 0 {e3+lead2_b/2+ramp_rise/2} {vlock}
+ {e3+lead2_b/2+half-ramp_fall/2} {vlock} {e3+lead2_b/2+half+ramp_fall/2} 0)
vap a_p 0 pwl(0 0
+ {e1-lead1_a/2-ramp_rise/2} 0 {e1-lead1_a/2+ramp_rise/2} {vlock}
+ {e1-lead1_a/2+half-ramp_fall/2} {vlock} {e1-lead1_a/2+half+ramp_fall/2} 0
+ {e2-lead2_a/2-ramp_rise/2} 0 {e2-lead2_a/2+ramp_rise/2} {vlock}
+ {e2-lead2_a/2+half-ramp_fall/2} {vlock} {e2-lead2_a/2+half+ramp_fall/2} 0
+ {e3-lead2_a/2-ramp_rise/2} 0 {e3-lead2_a/2+ramp_rise/2} {vlock}
+ {e3-lead2_a/2+half-ramp_fall/2} {vlock} {e3-lead2_a/2+half+ramp_fall/2} 0)
van a_n 0 pwl(0 0
+ {e1+lead1_a/2-ramp_rise/2} 0 {e1+lead1_a/2+ramp_rise/2} {vlock}
+ {e1+lead1_a/2+half-ramp_fall/2} {vlock} {e1+lead1_a/2+half+ramp_fall/2} 0
+ {e2+lead2_a/2-ramp_rise/2} 0 {e2+lead2_a/2+ramp_rise/2} {vlock}
+ {e2+lead2_a/2+half-ramp_fall/2} {vlock} {e2+lead2_a/2+half+ramp_fall/2} 0
+ {e3+lead2_a/2-ramp_rise/2} 0 {e3+lead2_a/2+ramp_rise/2} {vlock}
+ {e3+lead2_a/2+half-ramp_fall/2} {vlock} {e3+lead2_a/2+half+ramp_fall/2} 0)

vl vddl 0 {vlock}
vh vdd 0 {vdd}
vs vss 0 0
xdet b_p b_n a_p a_n early slow vddl vdd vss phase_detector
* each output drives a state machine input and its wiring, taken as 5 fF
cearly early vss 5f
cslow slow vss 5f

.control
* every vector that a later transient reads is made before the first one, because a let
* after a transient puts its vector in that transient's plot, which the next one hides
let lsb = tref / 64
let supply = vdd
let step = 2p
let early_ok = 1
let slow_ok = 1
let decision = 0
let power = 0
let cap_max = 0
let cap_min = 1
let s = 0
let big = tref / 16
let near = 0.1 * lsb
let first = 0
let second = 0
let cap = 0
let from = e2 + tref / 2
let after = e2 - tref / 4
let q_from = e2 - tref / 8
let q_to = e2 + tref / 8
let vhalf = supply / 2
let lhalf = vlock / 2

* offsets: both pairs are searched together by bisection on their first edges, each run
* stopping half a period after them; the latches start from the operating point,
* and every run sets them afresh
let low_b = -2 * lsb
let high_b = 2 * lsb
let low_a = -2 * lsb
let high_a = 2 * lsb
let stop = start + tref / 2
let probe = stop - step
let k = 0
let mid_b = 0
let mid_a = 0
while k < 14
  let mid_b = (low_b + high_b) / 2
  let mid_a = (low_a + high_a) / 2
  alterparam lead1_b = $&mid_b
  alterparam lead1_a = $&mid_a
  reset
  tran 1p $&stop 0 $&step
  meas tran e_end find v(early) at=$&probe
  meas tran s_end find v(slow) at=$&probe

  * early set means b_p was taken as first, slow clear means a_p was
  if e_end > vhalf
    let high_b = mid_b
  else
    let low_b = mid_b
  end
  if s_end < vhalf
    let high_a = mid_a
  else
    let low_a = mid_a
  end
  let k = k + 1
end
let offset_b = (low_b + high_b) / 2 / lsb
let offset_a = (low_a + high_a) / 2 / lsb
echo "detector_offset_lsb = $&offset_b"
echo "guard_offset_lsb = $&offset_a"

* decisions 0.1 LSB either side of the threshold: the first edges set the opposite
* decision by tref/16, the second change it and the third repeat it, so each output must
* turn once and hold from half a period after the second edges to the end, falling
* edges included
let stop = start + 3 * tref
let step = tref / 200
foreach sign 1 -1
  let s = $sign
  let first = -s * big
  let second = s * near
  alterparam lead1_b = $&first
  alterparam lead1_a = $&first
  alterparam lead2_b = $&second
  alterparam lead2_a = $&second
  reset
  tran 1p $&stop 0 $&step

  * b_p first sets early, a_p first clears slow
  meas tran e_low min v(early) from=$&from to=$&stop
  meas tran e_high max v(early) from=$&from to=$&stop
  meas tran s_low min v(slow) from=$&from to=$&stop
  meas tran s_high max v(slow) from=$&from to=$&stop
  if s > 0
    if e_low < 0.9 * supply
      let early_ok = 0
    end
    if s_high > 0.1 * supply
      let slow_ok = 0
    end
  else
    if e_high > 0.1 * supply
      let early_ok = 0
    end
    if s_low < 0.9 * supply
      let slow_ok = 0
    end
  end

  * decision time from the later input's mid-swing to the output's
  meas tran bp when v(b_p)=$&lhalf rise=1 td=$&after
  meas tran bn when v(b_n)=$&lhalf rise=1 td=$&after
  meas tran ap when v(a_p)=$&lhalf rise=1 td=$&after
  meas tran an when v(a_n)=$&lhalf rise=1 td=$&after
  let e_turn = -1
  let s_turn = -1
  meas tran e_turn when v(early)=$&vhalf cross=1 td=$&after
  meas tran s_turn when v(slow)=$&vhalf cross=1 td=$&after

  * an output that never turns counts as deciding at the end of the run
  if e_turn < 0
    let e_turn = stop
  end
  if s_turn < 0
    let s_turn = stop
  end
  let decision = max(decision, max(e_turn - max(bp, bn), s_turn - max(ap, an)))

  * power from vdd over the last two periods, both supplies counted
  meas tran i_vdd avg i(vh) from=$&e2 to=$&stop
  meas tran i_vddl avg i(vl) from=$&e2 to=$&stop
  let power = max(power, -supply * (i_vdd + i_vddl))

  * charge each input draws over its second rising edge
  foreach source vbp vbn vap van
    meas tran q integ i($source) from=$&q_from to=$&q_to
    let cap = -q / vlock
    let cap_max = max(cap_max, cap)
    let cap_min = min(cap_min, cap)
  end
end
let decision_ps = decision * 1e12
let power_uw = power * 1e6
let cap_ff = cap_max * 1e15
let cap_spread = (cap_max - cap_min) * 1e15
echo "early_correct = $&early_ok"
echo "slow_correct = $&slow_ok"
echo "decision_time_ps = $&decision_ps"
echo "input_cap_ff = $&cap_ff"
echo "input_cap_spread_ff = $&cap_spread"
echo "detector_power_uw = $&power_uw"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
