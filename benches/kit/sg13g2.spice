* sg13g2 values shared by the benches, as for sky130 (rhigh, 0.5 by 7.35 um)
.param csharp=1.5f rinterp=24.1k vlock=0.91
* tap buffer edges as for sky130 (10 to 90 % in 204 ps and 115 ps)
.param buffer_rise=255p buffer_fall=143.75p
* step limit of the row bench, T/400, kept because row_power sits within 1 % of its line
* at ff_cold
.param row_stepdiv=400
