core_nodes: delay of every p rail sharpener and of every tap buffer into its even node, at the typical lock vddl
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

* uic as in the mismatch deck: SKY130's res_xhigh_po lets the operating point settle
* volts beyond the rails
.control
let stop = 3.25 * tref
let step = tref / stepdiv
let lsb = tref / 64
let origin = 5 * tref / 4
let half = vlock / 2
let sharp = vector(33) * 0
let nodes = vector(33) * 0
let feed = vector(17) * 0
tran 1p $&stop 0 $&step uic

* each edge after the reference edge at origin, in its own window
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let window = origin + $j * lsb
  meas tran node{$j} when v(xcore.xint.n{$j}_p)=$&half rise=1 td=$&window
  meas tran out{$j} when v(s{$j}_p)=$&half rise=1 td=$&window
  let sharp[$j] = out{$j} - node{$j}
  let nodes[$j] = node{$j}
end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let window = origin + 2 * $k * lsb
  meas tran tap{$k} when v(xcore.b{$k}_p)=$&half rise=1 td=$&window
  let feed[$k] = nodes[2 * $k] - tap{$k}
end

let sharp_mean = mean(sharp)
let sharp_sigma = sqrt(mean((sharp - sharp_mean)^2))
let feed_mean = mean(feed)
let feed_sigma = sqrt(mean((feed - feed_mean)^2))
let sharp_mean_ps = 1e12 * sharp_mean
let sharp_sigma_ps = 1e12 * sharp_sigma
let sharp_spread_ps = 1e12 * (vecmax(sharp) - vecmin(sharp))
let feed_mean_ps = 1e12 * feed_mean
let feed_sigma_ps = 1e12 * feed_sigma
echo "sharpener_delay_ps = $&sharp_mean_ps"
echo "sharpener_sigma_ps = $&sharp_sigma_ps"
echo "sharpener_spread_ps = $&sharp_spread_ps"
echo "tap_to_node_ps = $&feed_mean_ps"
echo "tap_to_node_sigma_ps = $&feed_sigma_ps"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
