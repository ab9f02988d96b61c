* lithe-sigma dc_iv: drain current of one device type at several lengths (architecture 4.1).
* Rendered by lithe_sigma/device/fit.py. One DC sweep of the gate node g, 0 -> V_DD, gives three
* sweeps at once, each on its own set of devices (one instance per length in each set):
*   set l (vl<n>, xl<n>)  Id-Vgs at |V_DS| = 0.05 V      drain at dlin, gate at g
*   set s (vs<n>, xs<n>)  Id-Vgs at |V_DS| = V_DD        drain at dsat, gate at g
*   set o (vo<n>, xo<n>)  Id-Vds at |V_GS| = V_DD        drain at g,    gate at gon
* so the library is loaded once per device type and corner. Source and bulk of every device are at
* ground; a PMOS is driven with negative voltages, so every source value below carries the device's
* sign. Each device has its own 0 V source in series with its drain, so i(v<set><n>) is that device's
* drain current alone (into the drain for an NMOS, out of it for a PMOS).
{models}
.temp {temp}
vgs  g    0 0
vlin dlin 0 {vlin}
vsat dsat 0 {vsat}
vgon gon  0 {vgon}
{devices}
{sweep}
.end
