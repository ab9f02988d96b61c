* lithe-sigma dc_iv: drain current of one device type at several lengths (architecture 4.1).
* One template, rendered three ways by lithe_sigma/device/fit.py:
*   idvg_lin   .dc vgs  at |V_DS| = 0.05 V           Id-Vgs, linear region
*   idvg_sat   .dc vgs  at |V_DS| = V_DD             Id-Vgs, saturation
*   idvd       .dc vds  at |V_GS| = V_DD             Id-Vds
* Source and bulk of every device are at ground. A PMOS is driven with negative gate and drain
* voltages, so {{vg}} and {{vd}} carry the device's sign. Each device has its own 0 V drain source
* vi<n> between the common drain node dd and its drain d<n>, so i(vi<n>) is that device's drain
* current (positive into the drain of an NMOS, negative for a PMOS).
{models}
.temp {temp}
vgs g 0 {vg}
vds dd 0 {vd}
{devices}
{sweep}
.end
