core_power: phase core power at the trimmed vddl, with every sharpener enabled and with one
.csparam vdd={vdd}
.csparam tref={tref}
.csparam vlock={vlock}
.param stepdiv=400
.csparam stepdiv={stepdiv}

vl vddl 0 {vlock}
vs vss 0 0
vp ref_p 0 pulse(0 {vdd} {tref/4} 50p 50p {tref/2-50p} {tref})
vn ref_n 0 pulse({vdd} 0 {tref/4} 50p 50p {tref/2-50p} {tref})
ve15 enb_one 0 0
ve enb_rest 0 0

xcore ref_p ref_n d0_p d0_n d9_p d9_n d16_p d16_n s0_p s1_p s2_p s3_p s4_p s5_p s6_p s7_p s8_p s9_p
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
cd0p d0_p vss {csharp}
cd0n d0_n vss {csharp}
cd9p d9_p vss {csharp}
cd9n d9_n vss {csharp}
cd16p d16_p vss {csharp}
cd16n d16_n vss {csharp}

* every run starts from zero (uic) because SKY130's res_xhigh_po body resistance falls
* with the voltage across it, and the operating point of the whole core then settles on
* a solution volts beyond the rails, from which the transient cannot start
.control
let stop = 3.25 * tref
let step = tref / stepdiv
let lsb = tref / 64
let origin = 5 * tref / 4
let vmin = 0.4 * vdd
let vmax = vdd
let from = stop - 2 * tref
save d0_p d0_n d9_p d16_p i(vl)

let v = vlock
let v_old = 0
let d = 0
let d_old = 0
let iteration = 0
let done = 0

* secant search on vddl, started from two points; d16_p is found through d9_p, so that a
* row delay up to nearly two periods takes no edge of the wrong period
while done = 0
  alter vl dc = v
  tran 1p $&stop 0 $&step uic
  let half = v / 2
  let first = -1
  let middle = -1
  let last = -1
  let opposite = -1
  meas tran first when v(d0_p)=$&half rise=1 td=$&origin
  meas tran middle when v(d9_p)=$&half rise=1 td=$&first
  meas tran last when v(d16_p)=$&half rise=1 td=$&middle
  meas tran opposite when v(d0_n)=$&half rise=1 td=$&first

  * a row too slow to show its edges in the run counts as half a period late
  if (first > 0) & (last > 0) & (opposite > 0)
    let d = last - opposite
  else
    let d = tref / 2
  end
  echo "trim: vddl = $&v d16_p less d0_n = $&d"
  if abs(d) < 0.02 * lsb
    let done = 1
  else
    let iteration = iteration + 1
    if iteration > 12
      let done = 2
    else
      if iteration = 1
        let v_next = v + 0.03 * vdd
      else
        * two equal gaps (a stalled row) give no slope, so step towards lock instead
        if abs(d - d_old) < 1e-15
          if d > 0
            let v_next = v + 0.05 * vdd
          else
            let v_next = v - 0.05 * vdd
          end
        else
          let v_next = v - d * (v - v_old) / (d - d_old)
        end
      end
      let v_old = v
      let d_old = d
      let v = max(vmin, min(vmax, v_next))
    end
  end
end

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
  echo "trim: the search did not bring d16_p to d0_n within 0.02 LSB"
end
.endc
.end
