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
