delay_row: tap spacing, duty error and power with vddl trimmed until t16 - t0 = T/2
.csparam vdd={vdd}
.csparam tref={tref}
.csparam vlock={vlock}
.param stepdiv={row_stepdiv}
.csparam stepdiv={stepdiv}

* the row starts from its operating point and settles within its first period; the
* edges and the power are taken after settle periods
.param settle=1
.csparam settle={settle}

vl vddl 0 {vlock}
vs vss 0 0
vp ref_p 0 pulse(0 {vdd} {tref/4} 50p 50p {tref/2-50p} {tref})
vn ref_n 0 pulse({vdd} 0 {tref/4} 50p 50p {tref/2-50p} {tref})

xrow ref_p ref_n b0_p b0_n b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n b5_p b5_n b6_p b6_n b7_p
+ b7_n b8_p b8_n b9_p b9_n b10_p b10_n b11_p b11_n b12_p b12_n b13_p b13_n b14_p b14_n
+ b15_p b15_n b16_p b16_n bin_p bin_n bend_p bend_n
+ vddl vss delay_row

xl0p b0_p vddl vss tree_load
xl0n b0_n vddl vss tree_load
xl1p b1_p vddl vss tree_load
xl1n b1_n vddl vss tree_load
xl2p b2_p vddl vss tree_load
xl2n b2_n vddl vss tree_load
xl3p b3_p vddl vss tree_load
xl3n b3_n vddl vss tree_load
xl4p b4_p vddl vss tree_load
xl4n b4_n vddl vss tree_load
xl5p b5_p vddl vss tree_load
xl5n b5_n vddl vss tree_load
xl6p b6_p vddl vss tree_load
xl6n b6_n vddl vss tree_load
xl7p b7_p vddl vss tree_load
xl7n b7_n vddl vss tree_load
xl8p b8_p vddl vss tree_load
xl8n b8_n vddl vss tree_load
xl9p b9_p vddl vss tree_load
xl9n b9_n vddl vss tree_load
xl10p b10_p vddl vss tree_load
xl10n b10_n vddl vss tree_load
xl11p b11_p vddl vss tree_load
xl11n b11_n vddl vss tree_load
xl12p b12_p vddl vss tree_load
xl12n b12_n vddl vss tree_load
xl13p b13_p vddl vss tree_load
xl13n b13_n vddl vss tree_load
xl14p b14_p vddl vss tree_load
xl14n b14_n vddl vss tree_load
xl15p b15_p vddl vss tree_load
xl15n b15_n vddl vss tree_load
xl16p b16_p vddl vss tree_load
xl16n b16_n vddl vss tree_load
xlinp bin_p vddl vss tree_load
xlinn bin_n vddl vss tree_load
xlendp bend_p vddl vss tree_load
xlendn bend_n vddl vss tree_load

.control
let stop = (settle + 2) * tref
let step = tref / stepdiv
let edge = settle + 1
set trim_first = b0_p
set trim_middle = b8_p
set trim_last = b16_p
let trim_rise = edge
let trim_from = 0
let trim_opposite = 0
set trim_uic = ""
.endc
.include $ROOT/benches/trim_vddl.ctl
.control
if done = 1
  let from = stop - 2 * tref
  meas tran current avg i(vl) from=$&from to=$&stop
  let power = -1e3 * vdd * current
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    meas tran r{$k} when v(b{$k}_p)=$&half rise=$&edge
    meas tran f{$k} when v(b{$k}_p)=$&half fall=$&edge
  end
  let spacing = (r16 - r0) / 16
  let worst = 0
  set previous = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let error = abs(r{$k} - r{$previous} - spacing) / lsb
    let worst = max(worst, error)
    set previous = $k
  end
  let duty = abs((r16 - r0) - (f16 - f0)) / lsb
  let vddl_lock = v
  let first_ps = 1e12 * (r1 - r0)
  echo "row_tap_error = $&worst"
  echo "row_duty_error = $&duty"
  echo "row_vddl = $&vddl_lock"
  echo "row_first_spacing = $&first_ps"
  echo "row_power_mw = $&power"
else
  echo "trim: the search did not reach T/2 within 0.02 LSB"
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
