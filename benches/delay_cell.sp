delay_cell: cell delay loaded as in the row, at three supply values
.csparam vdd={vdd}
.csparam tref={tref}
.param stepdiv=400
.csparam stepdiv={stepdiv}

vl vddl 0 {vdd-0.01}
vs vss 0 0
vu unit 0 pulse(0 1 {tref/4} 50p 50p {tref/2-50p} {tref})
bp ref_p 0 v = v(vddl) * v(unit)
bn ref_n 0 v = v(vddl) * (1 - v(unit))

* three cells, each output loaded by the next cell and a tap buffer with the trees' load
x1 ref_p ref_n a_p a_n vddl vss delay_cell
x2 a_p a_n b_p b_n vddl vss delay_cell
x3 b_p b_n c_p c_n vddl vss delay_cell
x4 c_p c_n d_p d_n vddl vss delay_cell
xta a_p a_n ta_p ta_n vddl vss tap_buffer
xtb b_p b_n tb_p tb_n vddl vss tap_buffer
xtc c_p c_n tc_p tc_n vddl vss tap_buffer

xla ta_p vddl vss tree_load
xlan ta_n vddl vss tree_load
xlb tb_p vddl vss tree_load
xlbn tb_n vddl vss tree_load
xlc tc_p vddl vss tree_load
xlcn tc_n vddl vss tree_load

* the chain starts from its operating point, and its second edges are taken after one
* period of settling
.control
let stop = 2.5 * tref
let step = tref / stepdiv
let supplies = vector(3)
let supplies[0] = vdd - 0.01
let supplies[1] = 0.8 * vdd
let supplies[2] = 0.65 * vdd
foreach k 0 1 2
  let v = supplies[$k]
  alter vl dc = v
  tran 1p $&stop 0 $&step
  let half = v / 2
  meas tran rin when v(a_p)=$&half rise=2
  meas tran rout when v(b_p)=$&half rise=2
  meas tran fin when v(a_p)=$&half fall=2
  meas tran fout when v(b_p)=$&half fall=2
  let rise = 1e12 * (rout - rin)
  let fall = 1e12 * (fout - fin)
  let delay = (rise + fall) / 2
  let worst = max(rise, fall)
  let asym = abs(rise - fall)
  set delay_$k = "$&delay"
  set worst_$k = "$&worst"
  set asym_$k = "$&asym"
end
echo "cell_delay_full = $worst_0"
echo "cell_delay_hi = $delay_0"
echo "cell_delay_mid = $delay_1"
echo "cell_delay_lo = $delay_2"
echo "cell_asym_hi = $asym_0"
echo "cell_asym_lo = $asym_2"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
