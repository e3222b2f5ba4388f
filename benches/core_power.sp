core_power: phase core power at the trimmed vddl, with every sharpener enabled and with one
.csparam vdd={vdd}
.csparam tref={tref}
.csparam vlock={vlock}
.param stepdiv=100
.csparam stepdiv={stepdiv}

vl vddl 0 {vlock}
vs vss 0 0
vp ref_p 0 pulse(0 {vdd} {tref/4} 50p 50p {tref/2-50p} {tref})
vn ref_n 0 pulse({vdd} 0 {tref/4} 50p 50p {tref/2-50p} {tref})
ve15 enb_one 0 0
ve enb_rest 0 0

xcore ref_p ref_n b0_p b0_n b9_p b9_n b16_p b16_n s0_p s1_p s2_p s3_p s4_p s5_p s6_p s7_p s8_p s9_p
+ s10_p s11_p s12_p s13_p s14_p s15_p s16_p s17_p s18_p s19_p s20_p s21_p s22_p s23_p s24_p s25_p
+ s26_p s27_p s28_p s29_p s30_p s31_p s32_p s0_n s1_n s2_n s3_n s4_n s5_n s6_n s7_n s8_n s9_n s10_n
+ s11_n s12_n s13_n s14_n s15_n s16_n s17_n s18_n s19_n s20_n s21_n s22_n s23_n s24_n s25_n s26_n
+ s27_n s28_n s29_n s30_n s31_n s32_n enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest
+ enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_one enb_rest enb_rest
+ enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest
+ enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest
+ enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest
+ enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest enb_rest
+ enb_rest enb_rest enb_rest enb_rest vddl vss phase_core

* every run starts from zero (uic) because SKY130's res_xhigh_po body resistance falls
* with the voltage across it, and the operating point of the whole core then settles on
* a solution volts beyond the rails, from which the transient cannot start
* each run settles one period from zero before its edges and its power are taken,
* because the power of the first period holds the charging of every node
.control
let stop = 3.25 * tref
let step = tref / stepdiv
let from = stop - 2 * tref
save b0_p b0_n b9_p b16_p i(vl)
set trim_first = b0_p
set trim_middle = b9_p
set trim_last = b16_p
set trim_reference = b0_n
let trim_rise = 1
let trim_from = 5 * tref / 4
let trim_opposite = 1
set trim_uic = uic
.endc
.include $ROOT/benches/trim_vddl.ctl
.control
if done = 1
  * a vector of one transient is gone once the next one runs, so the figure is kept
  * as a control variable
  meas tran current_all avg i(vl) from=$&from to=$&stop
  let power_all = -1e3 * vdd * current_all
  set power_all = "$&power_all"

  * every sharpener but node 15 of the p rail disabled
  alter ve dc = v
  tran 1p $&stop 0 $&step uic
  meas tran current_one avg i(vl) from=$&from to=$&stop
  let power_one = -1e3 * vdd * current_one
  let vddl_lock = v
  echo "core_power_all_mw = $power_all"
  echo "core_power_one_mw = $&power_one"
  echo "trimmed_vddl = $&vddl_lock"
else
  echo "trim: the search did not bring b16_p to b0_n within 0.02 LSB"
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
