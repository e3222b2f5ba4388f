* sg13g2 values shared by the benches, as for sky130
.param csharp=1.5f rinterp=20k vlock=0.91
