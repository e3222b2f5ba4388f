tap_mux: skew of the 32 codes' paths, the taps' load selected and deselected, the trees' power and the test settings' stage delays
.csparam vdd={vdd}
.csparam tref={tref}
.csparam vlock={vlock}
.param ramp_width={tref/2 - (buffer_rise + buffer_fall)/2}
.param stepdiv=100
.csparam stepdiv={stepdiv}

* one period settles at code 31 and the next gives the power there; codes 0 to 31 follow,
* one a period, then a period of each test setting and one of the lock mode
vt vddl 0 {vlock}
vb vb 0 {vlock}
vs vss 0 0
vc0 c0 0 pulse({vlock} 0 {2*tref} 20p 20p {1*tref - 20p} {2*tref})
vc1 c1 0 pulse({vlock} 0 {2*tref} 20p 20p {2*tref - 20p} {4*tref})
vc2 c2 0 pulse({vlock} 0 {2*tref} 20p 20p {4*tref - 20p} {8*tref})
vc3 c3 0 pulse({vlock} 0 {2*tref} 20p 20p {8*tref - 20p} {16*tref})
vc4 c4 0 pulse({vlock} 0 {2*tref} 20p 20p {16*tref - 20p} {32*tref})
vtf test_first 0 pulse(0 {vlock} {34*tref} 20p 20p {tref - 20p} {100*tref})
vtl test_last 0 pulse(0 {vlock} {35*tref} 20p 20p {tref - 20p} {100*tref})
vlk locked 0 pulse({vlock} 0 {36*tref} 20p 20p {tref - 20p} {100*tref})

* every tap from a tap buffer, whose other output carries the n rail's trees
xt0 in0_p in0_n b0 bn0 vb vss tap_buffer
vi0n in0_n 0 pulse({vlock} 0 {tref/32 + 0*tref/32} {buffer_fall} {buffer_rise} {ramp_width} {tref})
vi0p in0_p 0 pulse(0 {vlock} {tref/32 + 0*tref/32} {buffer_rise} {buffer_fall} {ramp_width} {tref})
xl0 bn0 vb vss tree_load
xt1 in1_p in1_n b1 bn1 vb vss tap_buffer
vi1n in1_n 0 pulse({vlock} 0 {tref/32 + 1*tref/32} {buffer_fall} {buffer_rise} {ramp_width} {tref})
vi1p in1_p 0 pulse(0 {vlock} {tref/32 + 1*tref/32} {buffer_rise} {buffer_fall} {ramp_width} {tref})
xl1 bn1 vb vss tree_load
xt2 in2_p in2_n b2 bn2 vb vss tap_buffer
vi2n in2_n 0 pulse({vlock} 0 {tref/32 + 2*tref/32} {buffer_fall} {buffer_rise} {ramp_width} {tref})
vi2p in2_p 0 pulse(0 {vlock} {tref/32 + 2*tref/32} {buffer_rise} {buffer_fall} {ramp_width} {tref})
xl2 bn2 vb vss tree_load
xt3 in3_p in3_n b3 bn3 vb vss tap_buffer
vi3n in3_n 0 pulse({vlock} 0 {tref/32 + 3*tref/32} {buffer_fall} {buffer_rise} {ramp_width} {tref})
vi3p in3_p 0 pulse(0 {vlock} {tref/32 + 3*tref/32} {buffer_rise} {buffer_fall} {ramp_width} {tref})
xl3 bn3 vb vss tree_load
xt4 in4_p in4_n b4 bn4 vb vss tap_buffer
vi4n in4_n 0 pulse({vlock} 0 {tref/32 + 4*tref/32} {buffer_fall} {buffer_rise} {ramp_width} {tref})
vi4p in4_p 0 pulse(0 {vlock} {tref/32 + 4*tref/32} {buffer_rise} {buffer_fall} {ramp_width} {tref})
xl4 bn4 vb vss tree_load
xt5 in5_p in5_n b5 bn5 vb vss tap_buffer
vi5n in5_n 0 pulse({vlock} 0 {tref/32 + 5*tref/32} {buffer_fall} {buffer_rise} {ramp_width} {tref})
vi5p in5_p 0 pulse(0 {vlock} {tref/32 + 5*tref/32} {buffer_rise} {buffer_fall} {ramp_width} {tref})
xl5 bn5 vb vss tree_load
xt6 in6_p in6_n b6 bn6 vb vss tap_buffer
vi6n in6_n 0 pulse({vlock} 0 {tref/32 + 6*tref/32} {buffer_fall} {buffer_rise} {ramp_width} {tref})
vi6p in6_p 0 pulse(0 {vlock} {tref/32 + 6*tref/32} {buffer_rise} {buffer_fall} {ramp_width} {tref})
xl6 bn6 vb vss tree_load
xt7 in7_p in7_n b7 bn7 vb vss tap_buffer
vi7n in7_n 0 pulse({vlock} 0 {tref/32 + 7*tref/32} {buffer_fall} {buffer_rise} {ramp_width} {tref})
vi7p in7_p 0 pulse(0 {vlock} {tref/32 + 7*tref/32} {buffer_rise} {buffer_fall} {ramp_width} {tref})
xl7 bn7 vb vss tree_load
xt8 in8_p in8_n b8 bn8 vb vss tap_buffer
vi8n in8_n 0 pulse({vlock} 0 {tref/32 + 8*tref/32} {buffer_fall} {buffer_rise} {ramp_width} {tref})
vi8p in8_p 0 pulse(0 {vlock} {tref/32 + 8*tref/32} {buffer_rise} {buffer_fall} {ramp_width} {tref})
xl8 bn8 vb vss tree_load
xt9 in9_p in9_n b9 bn9 vb vss tap_buffer
vi9n in9_n 0 pulse({vlock} 0 {tref/32 + 9*tref/32} {buffer_fall} {buffer_rise} {ramp_width} {tref})
vi9p in9_p 0 pulse(0 {vlock} {tref/32 + 9*tref/32} {buffer_rise} {buffer_fall} {ramp_width} {tref})
xl9 bn9 vb vss tree_load
xt10 in10_p in10_n b10 bn10 vb vss tap_buffer
vi10n in10_n 0 pulse({vlock} 0 {tref/32 + 10*tref/32} {buffer_fall} {buffer_rise} {ramp_width} {tref})
vi10p in10_p 0 pulse(0 {vlock} {tref/32 + 10*tref/32} {buffer_rise} {buffer_fall} {ramp_width} {tref})
xl10 bn10 vb vss tree_load
xt11 in11_p in11_n b11 bn11 vb vss tap_buffer
vi11n in11_n 0 pulse({vlock} 0 {tref/32 + 11*tref/32} {buffer_fall} {buffer_rise} {ramp_width} {tref})
vi11p in11_p 0 pulse(0 {vlock} {tref/32 + 11*tref/32} {buffer_rise} {buffer_fall} {ramp_width} {tref})
xl11 bn11 vb vss tree_load
xt12 in12_p in12_n b12 bn12 vb vss tap_buffer
vi12n in12_n 0 pulse({vlock} 0 {tref/32 + 12*tref/32} {buffer_fall} {buffer_rise} {ramp_width} {tref})
vi12p in12_p 0 pulse(0 {vlock} {tref/32 + 12*tref/32} {buffer_rise} {buffer_fall} {ramp_width} {tref})
xl12 bn12 vb vss tree_load
xt13 in13_p in13_n b13 bn13 vb vss tap_buffer
vi13n in13_n 0 pulse({vlock} 0 {tref/32 + 13*tref/32} {buffer_fall} {buffer_rise} {ramp_width} {tref})
vi13p in13_p 0 pulse(0 {vlock} {tref/32 + 13*tref/32} {buffer_rise} {buffer_fall} {ramp_width} {tref})
xl13 bn13 vb vss tree_load
xt14 in14_p in14_n b14 bn14 vb vss tap_buffer
vi14n in14_n 0 pulse({vlock} 0 {tref/32 + 14*tref/32} {buffer_fall} {buffer_rise} {ramp_width} {tref})
vi14p in14_p 0 pulse(0 {vlock} {tref/32 + 14*tref/32} {buffer_rise} {buffer_fall} {ramp_width} {tref})
xl14 bn14 vb vss tree_load
xt15 in15_p in15_n b15 bn15 vb vss tap_buffer
vi15n in15_n 0 pulse({vlock} 0 {tref/32 + 15*tref/32} {buffer_fall} {buffer_rise} {ramp_width} {tref})
vi15p in15_p 0 pulse(0 {vlock} {tref/32 + 15*tref/32} {buffer_rise} {buffer_fall} {ramp_width} {tref})
xl15 bn15 vb vss tree_load
xt16 in16_p in16_n b16 bn16 vb vss tap_buffer
vi16n in16_n 0 pulse({vlock} 0 {tref/32 + 16*tref/32} {buffer_fall} {buffer_rise} {ramp_width} {tref})
vi16p in16_p 0 pulse(0 {vlock} {tref/32 + 16*tref/32} {buffer_rise} {buffer_fall} {ramp_width} {tref})
xl16 bn16 vb vss tree_load

xdut b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 c0 c1 c2 c3 c4 locked
+ test_first test_last out_a out_b det_a det_b vddl vss tap_mux

* the rail's interpolator on the trees' outputs, and the detector's inputs on the read outputs
xint out_a out_b out vddl vss interpolator
xda det_a vddl vss detector_input
xdb det_b vddl vss detector_input

.control
let stop = 37 * tref
let step = tref / stepdiv
let lsb = tref / 64
let spacing = tref / 32
let half = vlock / 2
tran $&step $&stop 0 $&step

* power and output ramps at code 31; no measure may take a tap's name, or v(b10) would read it
let t1 = tref
let t2 = 2 * tref
meas tran current avg i(vt) from=$&t1 to=$&t2
let tree_power = vdd * abs(current) * 1000
let from_a = t1 + 16 * spacing
let from_b = t1 + 17 * spacing
let low = 0.1 * vlock
let high = 0.9 * vlock
meas tran low_a when v(out_a)=$&low rise=1 from=$&from_a
meas tran high_a when v(out_a)=$&high rise=1 from=$&from_a
meas tran low_b when v(out_b)=$&low rise=1 from=$&from_b
meas tran high_b when v(out_b)=$&high rise=1 from=$&from_b
let ramp = min((high_a - low_a), (high_b - low_b)) / spacing

* codes 0 to 31: each tree's path from its tap buffer's output to its own output
let path_a = vector(32) * 0
let path_b = vector(32) * 0
let chosen = vector(17) * 0
let spared = vector(17) * 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let start = ($c + 2) * tref
  let ka = floor($c / 2)
  let kb = floor(($c + 1) / 2)
  set na = "$&ka"
  set nb = "$&kb"
  let from_a = start + spacing + ka * spacing
  let from_b = start + spacing + kb * spacing
  meas tran tap_a when v(b$na)=$&half rise=1 from=$&start
  meas tran tap_b when v(b$nb)=$&half rise=1 from=$&start
  meas tran edge_a when v(out_a)=$&half rise=1 from=$&from_a
  meas tran edge_b when v(out_b)=$&half rise=1 from=$&from_b
  let path_a[$c] = edge_a - tap_a
  let path_b[$c] = edge_b - tap_b

  * a tap with both its inputs selected at code 2k, and with neither at code 2k - 8
  if ka = kb
    let chosen[$na] = tap_a - start
    let other = ka - 4
    if other < 0
      let other = other + 16
    end
    set no = "$&other"
    meas tran tap_o when v(b$no)=$&half rise=1 from=$&start
    let spared[$no] = tap_o - start
  end
  if $c = 0
    meas tran tap_o when v(b16)=$&half rise=1 from=$&start
    let spared[16] = tap_o - start
  end
  if $c = 31
    let chosen[16] = tap_b - start
  end
end
let mean_path = (path_a + path_b) / 2
let tree_skew = vecmax(abs(mean_path - mean(mean_path))) / lsb
let select_error = vecmax(abs(chosen - spared)) / lsb
let ab_difference = mean(path_b - path_a) / spacing

* test settings: each stage's delay on its first input, then on its last
let first_a = vector(4) * 0
let last_a = vector(4) * 0
let first_b = vector(5) * 0
let last_b = vector(5) * 0
let later_a = vector(2) * 0
let later_b = vector(2) * 0
let later_c = vector(2) * 0
let final_a = vector(2) * 0
let final_b = vector(2) * 0
let setting = 0
while setting < 2
  let start = (34 + setting) * tref
  let input = 3 * setting
  foreach j 0 1 2 3
    let k = 4 * $j + input
    set n = "$&k"
    let from = start + spacing + k * spacing
    meas tran tap when v(b$n)=$&half rise=1 from=$&from
    if $j = 2
      meas tran stage_a when v(det_a)=$&half rise=1 from=$&from
    else
      meas tran stage_a when v(xdut.a1_$j)=$&half rise=1 from=$&from
    end
    meas tran stage_b when v(xdut.b1_$j)=$&half rise=1 from=$&from
    if setting = 0
      let first_a[$j] = stage_a - tap
      let first_b[$j] = stage_b - tap
    else
      let last_a[$j] = stage_a - tap
      let last_b[$j] = stage_b - tap
    end
  end

  * later stages: tree a's last from a1_0 or a1_3, tree b's second from b1_0 or b1_3 (or
  * b1_4 on its last input), its last from b2_0 or b2_1
  let from = start + spacing + input * spacing
  if setting = 0
    meas tran from_a when v(xdut.a1_0)=$&half rise=1 from=$&from
    meas tran from_b when v(xdut.b1_0)=$&half rise=1 from=$&from
    meas tran mid_b when v(xdut.b2_0)=$&half rise=1 from=$&from
  else
    let from = start + spacing + 15 * spacing
    meas tran from_a when v(xdut.a1_3)=$&half rise=1 from=$&from
    meas tran from_b when v(xdut.b1_3)=$&half rise=1 from=$&from
    let from = start + spacing + 16 * spacing
    meas tran tap when v(b16)=$&half rise=1 from=$&from
    meas tran stage_b when v(xdut.b1_4)=$&half rise=1 from=$&from
    let last_b[4] = stage_b - tap
    meas tran mid_b when v(det_b)=$&half rise=1 from=$&from
    meas tran mid_c when v(xdut.b2_0)=$&half rise=1 from=$&from_b
    let later_b[1] = mid_c - from_b
    let from_b = stage_b
  end
  meas tran end_a when v(out_a)=$&half rise=1 from=$&from_a
  meas tran end_b when v(out_b)=$&half rise=1 from=$&mid_b
  let final_a[setting] = end_a - from_a
  let later_c[setting] = mid_b - from_b
  let final_b[setting] = end_b - mid_b
  let setting = setting + 1
end

* compose each code from the stage delays; an inner input (1 or 2) of a 4:1 stage is never
* carried by either setting, so its delay is taken on the line from the first to the last
let composed = vector(32) * 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let ka = floor($c / 2)
  let kb = floor(($c + 1) / 2)
  let ja = floor(ka / 4)
  let ia = ka - 4 * ja
  set sa = "$&ja"
  let weight_a = 1 - ia / 3
  let weight_ja = 1 - ja / 3
  let path_a_c = weight_a * first_a[$sa] + (1 - weight_a) * last_a[$sa] + weight_ja * final_a[0] + (1 - weight_ja) * final_a[1]
  if kb = 16
    let path_b_c = last_b[4] + later_c[1] + final_b[1]
  else
    let jb = floor(kb / 4)
    let ib = kb - 4 * jb
    set sb = "$&jb"
    let weight_b = 1 - ib / 3
    let weight_jb = 1 - jb / 3
    let path_b_c = weight_b * first_b[$sb] + (1 - weight_b) * last_b[$sb] + weight_jb * later_c[0] + (1 - weight_jb) * later_b[1] + final_b[0]
  end
  let composed[$c] = (path_a_c + path_b_c) / 2
end
let test_compose = vecmax(abs(composed - mean_path)) / lsb

* the lock mode's path from b16 against code 31's
let start = 36 * tref
let from = start + spacing + 16 * spacing
meas tran tap when v(b16)=$&half rise=1 from=$&from
meas tran read when v(det_b)=$&half rise=1 from=$&from
meas tran edge_b when v(out_b)=$&half rise=1 from=$&from
let lock_read = read - tap
let lock_path = edge_b - tap
let from = tref + spacing + 16 * spacing
meas tran tap when v(b16)=$&half rise=1 from=$&from
meas tran read when v(det_b)=$&half rise=1 from=$&from
meas tran edge_b when v(out_b)=$&half rise=1 from=$&from
let lock_read_shift = (lock_read - (read - tap)) / lsb
let lock_path_shift = (lock_path - (edge_b - tap)) / lsb

echo "tree_skew_lsb = $&tree_skew"
echo "select_error_lsb = $&select_error"
echo "tree_power_mw = $&tree_power"
echo "ab_difference_spacings = $&ab_difference"
echo "ramp_spacings = $&ramp"
echo "test_compose_lsb = $&test_compose"
echo "lock_read_shift_lsb = $&lock_read_shift"
echo "lock_path_shift_lsb = $&lock_path_shift"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
