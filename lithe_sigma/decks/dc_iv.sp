* lithe-sigma dc_iv: drain current of one device type at several lengths
{models}
.temp {temp}
vgs  g    0 0
vlin dlin 0 {vlin}
vsat dsat 0 {vsat}
vgon gon  0 {vgon}
{devices}
.dc vgs 0 {vgon} {vstep}
.end
