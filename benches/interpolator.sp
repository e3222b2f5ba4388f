interpolator: midpoint error of the odd nodes and the change of every node's delay with its sharpener disabled
.csparam tref={tref}
.csparam vlock={vlock}
.param ramp_width={tref/2 - (buffer_rise + buffer_fall)/2}
.param stepdiv=50
.csparam stepdiv={stepdiv}

* ideal ramps drive the nodes, so the first period gives the figure of later ones;
* settle counts periods run before the measured one
.param settle=0
.csparam settle={settle}

vl vddl 0 {vlock}
vs vss 0 0
ve enb 0 0

* one tap buffer's edges, its n output falling as its p output rises
.subckt tap_ramps out_p out_n start=0
vp out_p 0 pulse(0 {vlock} {start} {buffer_rise} {buffer_fall} {ramp_width} {tref})
vn out_n 0 pulse({vlock} 0 {start} {buffer_fall} {buffer_rise} {ramp_width} {tref})
.ends

xrin bin_p bin_n tap_ramps start={tref/4 - tref/32}
xr0 b0_p b0_n tap_ramps start={tref/4 + 0*tref/32}
xr1 b1_p b1_n tap_ramps start={tref/4 + 1*tref/32}
xr2 b2_p b2_n tap_ramps start={tref/4 + 2*tref/32}
xr3 b3_p b3_n tap_ramps start={tref/4 + 3*tref/32}
xr4 b4_p b4_n tap_ramps start={tref/4 + 4*tref/32}
xr5 b5_p b5_n tap_ramps start={tref/4 + 5*tref/32}
xr6 b6_p b6_n tap_ramps start={tref/4 + 6*tref/32}
xr7 b7_p b7_n tap_ramps start={tref/4 + 7*tref/32}
xr8 b8_p b8_n tap_ramps start={tref/4 + 8*tref/32}
xr9 b9_p b9_n tap_ramps start={tref/4 + 9*tref/32}
xr10 b10_p b10_n tap_ramps start={tref/4 + 10*tref/32}
xr11 b11_p b11_n tap_ramps start={tref/4 + 11*tref/32}
xr12 b12_p b12_n tap_ramps start={tref/4 + 12*tref/32}
xr13 b13_p b13_n tap_ramps start={tref/4 + 13*tref/32}
xr14 b14_p b14_n tap_ramps start={tref/4 + 14*tref/32}
xr15 b15_p b15_n tap_ramps start={tref/4 + 15*tref/32}
xr16 b16_p b16_n tap_ramps start={tref/4 + 16*tref/32}
xrend bend_p bend_n tap_ramps start={tref/4 + 17*tref/32}

xint bin_p b0_p b1_p b2_p b3_p b4_p b5_p b6_p b7_p b8_p b9_p b10_p b11_p b12_p b13_p b14_p b15_p
+ b16_p bend_p bin_n b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n b12_n b13_n b14_n
+ b15_n b16_n bend_n s0_p s1_p s2_p s3_p s4_p s5_p s6_p s7_p s8_p s9_p s10_p s11_p s12_p s13_p s14_p
+ s15_p s16_p s17_p s18_p s19_p s20_p s21_p s22_p s23_p s24_p s25_p s26_p s27_p s28_p s29_p s30_p
+ s31_p s32_p s0_n s1_n s2_n s3_n s4_n s5_n s6_n s7_n s8_n s9_n s10_n s11_n s12_n s13_n s14_n s15_n
+ s16_n s17_n s18_n s19_n s20_n s21_n s22_n s23_n s24_n s25_n s26_n s27_n s28_n s29_n s30_n s31_n
+ s32_n enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb
+ enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb
+ enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb enb vddl vss interpolator

.control
let stop = (settle + 1.5) * tref
let step = tref / stepdiv
let edge = settle + 1
let lsb = tref / 64
let half = vlock / 2
let now_p = vector(33) * 0
let now_n = vector(33) * 0
let enabled_p = vector(33) * 0
let enabled_n = vector(33) * 0
let interp_worst = 0
let enable_worst = 0
let run = 0
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  save xint.n{$j}_p xint.n{$j}_n
end

* run 0 with every sharpener enabled, run 1 with every one disabled
while run < 2
  let level = run * vlock
  alter ve dc = level
  tran 1p $&stop 0 $&step

  * first rising edge at each node after the settling periods
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    meas tran p{$j} when v(xint.n{$j}_p)=$&half rise=$&edge
    meas tran n{$j} when v(xint.n{$j}_n)=$&half rise=$&edge
    let now_p[$j] = p{$j}
    let now_n[$j] = n{$j}
  end

  if run = 0
    * odd node against the mean of its even neighbours, every sharpener enabled
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let error_p = abs(now_p[2*$k+1] - (now_p[2*$k] + now_p[2*$k+2]) / 2) / lsb
      let error_n = abs(now_n[2*$k+1] - (now_n[2*$k] + now_n[2*$k+2]) / 2) / lsb
      let interp_worst = max(interp_worst, max(error_p, error_n))
    end
    let enabled_p = now_p
    let enabled_n = now_n
  else
    let change_p = vecmax(abs(now_p - enabled_p)) / lsb
    let change_n = vecmax(abs(now_n - enabled_n)) / lsb
    let enable_worst = max(change_p, change_n)
  end
  let run = run + 1
end

echo "interp_error_lsb = $&interp_worst"
echo "enable_error_lsb = $&enable_worst"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
