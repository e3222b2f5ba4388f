* sky130 values shared by the benches: the sharpener input that each interpolator
* node carries (a minimal inverter's gate and its node wiring), one drawn interpolator
* resistor with its heads at tt (res_xhigh_po, 0.35 by 3.43 um), and the typical vddl
* at lock
.param csharp=2f rinterp=25.1k vlock=1.35
* full ramp times of a tap buffer's rising and falling edges on the extracted row at tt
* (10 to 90 % in 266 ps and 103 ps)
.param buffer_rise=332.5p buffer_fall=128.75p
* step limit of the row bench, T/200
.param row_stepdiv=200
