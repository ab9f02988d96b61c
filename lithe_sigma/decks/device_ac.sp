* lithe-sigma capacitance table: {device} W {w} um, one instance per (vd, vg) at vs = {vs} V, AC on the {excited}
{models}
.temp {temp}
vb b 0 {vb}
{instances}
.ac lin 1 {freq} {freq}
.end
