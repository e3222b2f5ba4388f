* sky130 values shared by the benches: the sharpener input that each interpolator
* node carries (a minimal inverter's gate and its node wiring), the interpolator
* resistor, and the typical vddl at lock
.param csharp=2f rinterp=20k vlock=1.35
