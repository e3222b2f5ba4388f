row_mismatch: difference between the two rails' row delays, every tap's edge and one tap buffer's delay, at the typical lock vddl
.csparam tref={tref}
.csparam vlock={vlock}
.param stepdiv=100
.csparam stepdiv={stepdiv}

* the row starts from its operating point, so its first period already gives the
* figure of later ones; settle counts periods run before the measured one
.param settle=0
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
let stop = (settle + 1.65) * tref
let step = tref / stepdiv
let lsb = tref / 64
let edge = settle + 1
tran 1p $&stop 0 $&step
let half = vlock / 2

* b_p rises on the reference's rising edge and b_n on its falling edge, and the run
* ends once b16_n has risen
meas tran p0 when v(b0_p)=$&half rise=$&edge
meas tran p16 when v(b16_p)=$&half rise=1 td=$&p0
meas tran n0 when v(b0_n)=$&half rise=$&edge
meas tran n16 when v(b16_n)=$&half rise=1 td=$&n0
let skew = ((p16 - p0) - (n16 - n0)) / lsb
let ratio = (p16 - p0) / (tref / 2)
echo "rail_skew = $&skew"
echo "row_delay_ratio = $&ratio"

* every tap's rising edge from its rail's reference edge, for the fit of the cell and
* tap buffer sigmas
let origin = settle * tref + tref / 4
let opposite = origin + tref / 2
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran rp when v(b{$k}_p)=$&half rise=1 td=$&origin
  meas tran rn when v(b{$k}_n)=$&half rise=1 td=$&opposite
  let ep = (rp - origin) / lsb
  let en = (rn - opposite) / lsb
  echo "tap_p$k = $&ep"
  echo "tap_n$k = $&en"
end

* the middle tap buffers from their cell outputs: b8_p rises as t8_n falls
meas tran p8 when v(b8_p)=$&half rise=1 td=$&origin
meas tran n8 when v(b8_n)=$&half rise=1 td=$&opposite
let before_p = p8 - tref / 2
let before_n = n8 - tref / 2
meas tran node_n8 when v(xrow.t8_n)=$&half fall=1 td=$&before_p
meas tran node_p8 when v(xrow.t8_p)=$&half fall=1 td=$&before_n
let buffer_p = (p8 - node_n8) / lsb
let buffer_n = (n8 - node_p8) / lsb
echo "tap_buffer_p = $&buffer_p"
echo "tap_buffer_n = $&buffer_n"
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
