phase_detector_hot: both latches turned from the wrong state at the row's lock vddl with vdd high and hot
.csparam vdd={vdd}
.csparam tref={tref}

* lead is how much earlier the p input rises than the n input, the same on every edge;
* at lock a_p (b9_p) rises 14 LSB before a_n (b0_n)
.param lead_b=0 lead_a=0 ob_start=0 o_start=0
.param ramp={300p/0.8}
.param start={tref/4}
.param e1={start} e2={start+tref} e3={start+2*tref}
.param half={tref/2}
.csparam start={start}

vbp b_p 0 pwl(0 0
+ {e1-lead_b/2-ramp/2} 0 {e1-lead_b/2+ramp/2} {vddl_hot}
+ {e1-lead_b/2+half-ramp/2} {vddl_hot} {e1-lead_b/2+half+ramp/2} 0
+ {e2-lead_b/2-ramp/2} 0 {e2-lead_b/2+ramp/2} {vddl_hot}
+ {e2-lead_b/2+half-ramp/2} {vddl_hot} {e2-lead_b/2+half+ramp/2} 0
+ {e3-lead_b/2-ramp/2} 0 {e3-lead_b/2+ramp/2} {vddl_hot}
+ {e3-lead_b/2+half-ramp/2} {vddl_hot} {e3-lead_b/2+half+ramp/2} 0)
vbn b_n 0 pwl(0 0
+ {e1+lead_b/2-ramp/2} 0 {e1+lead_b/2+ramp/2} {vddl_hot}
+ {e1+lead_b/2+half-ramp/2} {vddl_hot} {e1+lead_b/2+half+ramp/2} 0
+ {e2+lead_b/2-ramp/2} 0 {e2+lead_b/2+ramp/2} {vddl_hot}
+ {e2+lead_b/2+half-ramp/2} {vddl_hot} {e2+lead_b/2+half+ramp/2} 0
+ {e3+lead_b/2-ramp/2} 0 {e3+lead_b/2+ramp/2} {vddl_hot}
+ {e3+lead_b/2+half-ramp/2} {vddl_hot} {e3+lead_b/2+half+ramp/2} 0)
vap a_p 0 pwl(0 0
+ {e1-lead_a/2-ramp/2} 0 {e1-lead_a/2+ramp/2} {vddl_hot}
+ {e1-lead_a/2+half-ramp/2} {vddl_hot} {e1-lead_a/2+half+ramp/2} 0
+ {e2-lead_a/2-ramp/2} 0 {e2-lead_a/2+ramp/2} {vddl_hot}
+ {e2-lead_a/2+half-ramp/2} {vddl_hot} {e2-lead_a/2+half+ramp/2} 0
+ {e3-lead_a/2-ramp/2} 0 {e3-lead_a/2+ramp/2} {vddl_hot}
+ {e3-lead_a/2+half-ramp/2} {vddl_hot} {e3-lead_a/2+half+ramp/2} 0)
van a_n 0 pwl(0 0
+ {e1+lead_a/2-ramp/2} 0 {e1+lead_a/2+ramp/2} {vddl_hot}
+ {e1+lead_a/2+half-ramp/2} {vddl_hot} {e1+lead_a/2+half+ramp/2} 0
+ {e2+lead_a/2-ramp/2} 0 {e2+lead_a/2+ramp/2} {vddl_hot}
+ {e2+lead_a/2+half-ramp/2} {vddl_hot} {e2+lead_a/2+half+ramp/2} 0
+ {e3+lead_a/2-ramp/2} 0 {e3+lead_a/2+ramp/2} {vddl_hot}
+ {e3+lead_a/2+half-ramp/2} {vddl_hot} {e3+lead_a/2+half+ramp/2} 0)

vl vddl 0 {vddl_hot}
vh vdd 0 {vdd}
vs vss 0 0
xdet b_p b_n a_p a_n early slow vddl vdd vss phase_detector
cearly early vss 5f
cslow slow vss 5f

* both latches start in the state opposite to the one that the inputs ask for
.ic v(xdet.e_ob)={ob_start} v(xdet.e_o)={o_start} v(xdet.g_o)={ob_start} v(xdet.g_ob)={o_start}

.control
let lsb = tref / 64
let supply = vdd
let early_ok = 1
let slow_ok = 1
let s = 0
let lead = 0
let level = 0
let other = 0
let stop = start + 3 * tref
let from = start + tref / 2
let step = tref / 200
let before = start / 2

* s = 1: b_p first asks for early set and a_n first for slow set, both starting clear;
* s = -1 asks for the opposite of both
foreach sign 1 -1
  let s = $sign
  let lead = 4 * s * lsb
  alterparam lead_b = $&lead
  let lead = -14 * s * lsb
  alterparam lead_a = $&lead
  let level = supply * (1 + s) / 2
  let other = supply * (1 - s) / 2
  alterparam ob_start = $&level
  alterparam o_start = $&other
  reset
  tran 1p $&stop 0 $&step

  * a latch that did not start in the wrong state proves nothing, so it fails the row
  meas tran e_start find v(early) at=$&before
  meas tran s_start find v(slow) at=$&before
  if abs(e_start - supply * (1 - s) / 2) > 0.1 * supply
    let early_ok = 0
  end
  if abs(s_start - supply * (1 - s) / 2) > 0.1 * supply
    let slow_ok = 0
  end

  meas tran e_low min v(early) from=$&from to=$&stop
  meas tran e_high max v(early) from=$&from to=$&stop
  meas tran s_low min v(slow) from=$&from to=$&stop
  meas tran s_high max v(slow) from=$&from to=$&stop
  if s > 0
    if e_low < 0.9 * supply
      let early_ok = 0
    end
    if s_low < 0.9 * supply
      let slow_ok = 0
    end
  else
    if e_high > 0.1 * supply
      let early_ok = 0
    end
    if s_high > 0.1 * supply
      let slow_ok = 0
    end
  end
end
echo "hot_early_correct = $&early_ok"
echo "hot_slow_correct = $&slow_ok"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
