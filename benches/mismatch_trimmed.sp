mismatch_trimmed: phase node INL of one sample with vddl trimmed until b16_p rises with b0_n
.csparam vdd={vdd}
.csparam tref={tref}
.csparam vlock={vlock}
.param stepdiv=400
.csparam stepdiv={stepdiv}

vl vddl 0 {vlock}
vs vss 0 0
vp ref_p 0 pulse(0 {vdd} {tref/4} 50p 50p {tref/2-50p} {tref})
vn ref_n 0 pulse({vdd} 0 {tref/4} 50p 50p {tref/2-50p} {tref})

xcore ref_p ref_n b0_p b0_n b9_p b9_n b16_p b16_n s0_p s1_p s2_p s3_p s4_p s5_p s6_p s7_p s8_p s9_p
+ s10_p s11_p s12_p s13_p s14_p s15_p s16_p s17_p s18_p s19_p s20_p s21_p s22_p s23_p s24_p s25_p
+ s26_p s27_p s28_p s29_p s30_p s31_p s32_p s0_n s1_n s2_n s3_n s4_n s5_n s6_n s7_n s8_n s9_n s10_n
+ s11_n s12_n s13_n s14_n s15_n s16_n s17_n s18_n s19_n s20_n s21_n s22_n s23_n s24_n s25_n s26_n
+ s27_n s28_n s29_n s30_n s31_n s32_n vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vddl vss phase_core

* every run starts from zero (uic) because SKY130's res_xhigh_po body resistance falls
* with the voltage across it, and the operating point of the whole core then settles on
* a solution volts beyond the rails, from which the transient cannot start
.control
let stop = 3.25 * tref
let step = tref / stepdiv
let origin = 5 * tref / 4
let phase = vector(64) * 0
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  save s{$j}_p s{$j}_n
end
save b0_p b0_n b9_p b16_p
set trim_first = b0_p
set trim_middle = b9_p
set trim_last = b16_p
set trim_reference = b0_n
let trim_rise = 1
let trim_from = origin
let trim_opposite = 1
set trim_uic = uic
.endc
.include $ROOT/benches/trim_vddl.ctl
.control
if done = 1
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    let p{$j} = -1
    let n{$j} = -1
    let window = origin + $j * lsb
    meas tran p{$j} when v(s{$j}_p)=$&half rise=1 td=$&window
    let found = p{$j}
    if found > 0
      let window = found
      meas tran n{$j} when v(s{$j}_n)=$&half rise=1 td=$&window
    end
  end

  * 64 phases on one T/64 grid, the n rail following the p rail
  let missing = 0
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let phase[$j] = p{$j} - $j * lsb
    let phase[32 + $j] = n{$j} - (32 + $j) * lsb
    let missing = missing + (p{$j} < 0) + (n{$j} < 0)
  end
  let vddl_lock = v
  echo "trimmed_vddl = $&vddl_lock"
  if missing = 0
    let inl = (phase - mean(phase)) / lsb
    let inl_max = vecmax(abs(inl))
    echo "inl_trimmed_lsb = $&inl_max"
  else
    echo "inl: $&missing phase nodes showed no edge"
  end
else
  echo "trim: the search did not bring b16_p to b0_n within 0.02 LSB"
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
