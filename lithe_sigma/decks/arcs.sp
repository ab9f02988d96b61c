* lithe-sigma arcs deck: {cell} ({flavour}, {corner}), one DUT per (arc, side state)
* rendered from lithe_sigma/decks/arcs.sp by lithe_sigma.cell.bench; slew, load and lengths are
* parameters set by alterparam before each transient
{models}
.temp {temp}
.param vdd={vdd} sl={slew} cl={load} t0={t0} rf={ramp_factor}
{lengths}
{subckt}
vdd vpwr 0 {{vdd}}
{duts}
{measures}
.option reltol={reltol}
.meas tran lsum param='{lsum}'
.end
