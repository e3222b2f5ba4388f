mismatch: phase node edges at vddl 10 mV either side of the typical lock, for analysis/inl.py
.csparam vdd={vdd}
.csparam tref={tref}
.csparam vlock={vlock}
.param stepdiv=100
.csparam stepdiv={stepdiv}

* the edges of the first period after the start from zero already agree with later
* ones; settle counts periods run before the measured one
.param settle=0
.csparam settle={settle}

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

* ngspice lists the initial transient solution with node vddl at the start of a line,
* which the post-script would take for one of its own lines
.option noinit

* every run starts from zero (uic) because SKY130's res_xhigh_po body resistance falls
* with the voltage across it, and the operating point of the whole core then settles on
* a solution volts beyond the rails, from which the transient cannot start
.control
let origin = (settle + 0.25) * tref
let stop = origin + 1.75 * tref
let step = tref / stepdiv
let lsb = tref / 64
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  save s{$j}_p s{$j}_n
end
save b0_p b0_n b9_p b16_p
echo "period $&tref"

let offset = -0.01
foreach run lo hi
  let level = vlock + offset
  alter vl dc = level
  tran 1p $&stop 0 $&step uic
  let half = level / 2
  echo "vddl $run $&level"

  * b16_p and b0_n of the reference edge at origin, and the phase nodes; an edge that was
  * not found is left out, so that the post-script refuses the run
  let first = -1
  let middle = -1
  let last = -1
  let opposite = -1
  meas tran first when v(b0_p)=$&half rise=1 td=$&origin
  meas tran middle when v(b9_p)=$&half rise=1 td=$&first
  meas tran last when v(b16_p)=$&half rise=1 td=$&middle
  meas tran opposite when v(b0_n)=$&half rise=1 td=$&first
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
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    let time = p{$j}
    if time > 0
      echo "edge $run p$j $&time"
    end
    let time = n{$j}
    if time > 0
      echo "edge $run n$j $&time"
    end
  end
  if last > 0
    echo "edge $run b16p $&last"
  end
  if opposite > 0
    echo "edge $run b0n $&opposite"
  end
  let offset = 0.01
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
