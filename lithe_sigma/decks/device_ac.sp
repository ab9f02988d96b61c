* lithe-sigma capacitance table: {device} W {w} um at its drawn length, one instance per (vd, vg) at
* vs = {vs} V, AC excitation on the {excited}; rendered from lithe_sigma/decks/device_ac.sp by
* lithe_sigma.device.tables. C_xy = dQ_x/dV_y = -Im(I_x)/omega with the AC source on y.
{models}
.temp {temp}
vb b 0 {vb}
{instances}
.end
