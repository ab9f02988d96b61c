* lithe-sigma arcs deck: {cell} ({flavour}, {corner}), one DUT per (arc, side state)
{models}
.temp {temp}
.param vdd={vdd} sl={slew} cl={load} t0={t0} rf={ramp_factor}
{lengths}
{subckt}
vdd vpwr 0 {{vdd}}
{duts}
{measures}
.option reltol={reltol}
{readback}
* This card runs the point written in .param above. The bench sets sl, cl and the lengths by
* alterparam and runs its own tran command at each point instead.
{analysis}
.end
