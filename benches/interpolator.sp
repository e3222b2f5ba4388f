interpolator: odd-code midpoint error, delay and power of one rail's node and sharpener
.csparam tref={tref}
.csparam vlock={vlock}
.csparam vdd={vdd}
.param stepdiv=200
.csparam stepdiv={stepdiv}

* tree B's paths pass one stage more than tree A's, so its edge comes skew later; every
* run also places the edges at skew_more
.param skew=0
.param skew_more={skew + 0.1*tref/32}
.csparam skew={skew}
.csparam skew_more={skew_more}

* linear ramps with tree_ramp from 10 to 90 %, the first a sixteenth of a period in, so
* that the run starts from the low state and one period holds both edges of each input
.param ramp={tree_ramp/0.8}
.param first={tref/16}
.param second={first + tref/32}
.param high={tref/2 - ramp}
.csparam first={first}

vl vddl 0 {vlock}
vo vddl_odd 0 {vlock}
vs vss 0 0

* even codes (both trees on one tap) at first and at second, and the odd code between
va_first0 a_first0 0 pulse(0 {vlock} {first} {ramp} {ramp} {high} {tref})
vb_first0 b_first0 0 pulse(0 {vlock} {first + skew} {ramp} {ramp} {high} {tref})
va_second0 a_second0 0 pulse(0 {vlock} {second} {ramp} {ramp} {high} {tref})
vb_second0 b_second0 0 pulse(0 {vlock} {second + skew} {ramp} {ramp} {high} {tref})
va_odd0 a_odd0 0 pulse(0 {vlock} {first} {ramp} {ramp} {high} {tref})
vb_odd0 b_odd0 0 pulse(0 {vlock} {second + skew} {ramp} {ramp} {high} {tref})
xfirst0 a_first0 b_first0 out_first0 vddl vss interpolator
xsecond0 a_second0 b_second0 out_second0 vddl vss interpolator
xodd0 a_odd0 b_odd0 out_odd0 vddl_odd vss interpolator

* the same at skew_more
va_first1 a_first1 0 pulse(0 {vlock} {first} {ramp} {ramp} {high} {tref})
vb_first1 b_first1 0 pulse(0 {vlock} {first + skew_more} {ramp} {ramp} {high} {tref})
va_second1 a_second1 0 pulse(0 {vlock} {second} {ramp} {ramp} {high} {tref})
vb_second1 b_second1 0 pulse(0 {vlock} {second + skew_more} {ramp} {ramp} {high} {tref})
va_odd1 a_odd1 0 pulse(0 {vlock} {first} {ramp} {ramp} {high} {tref})
vb_odd1 b_odd1 0 pulse(0 {vlock} {second + skew_more} {ramp} {ramp} {high} {tref})
xfirst1 a_first1 b_first1 out_first1 vddl vss interpolator
xsecond1 a_second1 b_second1 out_second1 vddl vss interpolator
xodd1 a_odd1 b_odd1 out_odd1 vddl vss interpolator

* the next stage's input, taken until the swap stage is drawn
cfirst0 out_first0 0 {interp_load}
csecond0 out_second0 0 {interp_load}
codd0 out_odd0 0 {interp_load}
cfirst1 out_first1 0 {interp_load}
csecond1 out_second1 0 {interp_load}
codd1 out_odd1 0 {interp_load}

.control
let stop = first + tref
let step = tref / stepdiv
let lsb = tref / 64
let half = vlock / 2
save all xfirst0.node xsecond0.node xodd0.node xfirst1.node xsecond1.node xodd1.node
tran 1p $&stop 0 $&step

* odd code against the mean of the two even codes, at both separations
let skews = vector(2)
let skews[0] = skew
let skews[1] = skew_more
foreach set 0 1
  meas tran even_first{$set} when v(out_first{$set})=$&half rise=1
  meas tran even_second{$set} when v(out_second{$set})=$&half rise=1
  meas tran odd{$set} when v(out_odd{$set})=$&half rise=1
  let shift = (odd{$set} - (even_first{$set} + even_second{$set}) / 2) / lsb
  let error = abs(shift)
  let skew_ps = skews[{$set}] * 1e12
  echo "interp_skew_ps = $&skew_ps"
  echo "interp_shift_lsb = $&shift"
  echo "interp_error_lsb = $&error"

  * the same at the node, ahead of the sharpener
  meas tran node_first{$set} when v(xfirst{$set}.node)=$&half rise=1
  meas tran node_second{$set} when v(xsecond{$set}.node)=$&half rise=1
  meas tran node_odd{$set} when v(xodd{$set}.node)=$&half rise=1
  let node_shift = (node_odd{$set} - (node_first{$set} + node_second{$set}) / 2) / lsb
  echo "node_shift_lsb = $&node_shift"
end

* delay of the first even code, from its inputs' crossing and from the node's
meas tran input_a when v(a_first0)=$&half rise=1
meas tran input_b when v(b_first0)=$&half rise=1
let delay = (even_first0 - (input_a + input_b) / 2) * 1e12
let sharpener = (even_first0 - node_first0) * 1e12
echo "interp_delay_ps = $&delay"
echo "sharpener_delay_ps = $&sharpener"

* one period of the odd code from VDD: the cell's own VDDL current, and the charge that
* the trees' last stages put into the resistors from VDDL while they pull up
let supply = -i(vo)
let drive_a = -i(va_odd0)
let drive_b = -i(vb_odd0)
let charge_cell = integ(supply)
let charge_drive = integ((drive_a + abs(drive_a)) / 2 + (drive_b + abs(drive_b)) / 2)
let start = first - lsb
let end = start + tref
meas tran cell_start find charge_cell at=$&start
meas tran cell_end find charge_cell at=$&end
meas tran drive_start find charge_drive at=$&start
meas tran drive_end find charge_drive at=$&end
let power = vdd * (cell_end - cell_start) / tref * 1e6
let drive = vdd * (drive_end - drive_start) / tref * 1e6
echo "interp_power_uw = $&power"
echo "resistor_power_uw = $&drive"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
