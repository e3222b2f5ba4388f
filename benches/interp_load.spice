* the interpolator as one tap buffer sees it: two resistors into the even node and one
* into each odd node; an odd node is shared by two taps, so each of them charges half
* of its sharpener input
.subckt interp_load tap vss
r1 tap even {rinterp}
r2 tap even {rinterp}
r3 tap odd1 {rinterp}
r4 tap odd2 {rinterp}
ce even vss {csharp}
c1 odd1 vss {csharp/2}
c2 odd2 vss {csharp/2}
.ends

* the interpolator as the input or end dummy's tap buffer sees it: one resistor into the
* dummy node it shares with b0 or b16, which it charges half of, and one into its own
.subckt interp_end_load tap vss
r1 tap shared {rinterp}
r2 tap own {rinterp}
c1 shared vss {csharp/2}
c2 own vss {csharp}
.ends
