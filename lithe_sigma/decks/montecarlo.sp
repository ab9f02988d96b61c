* lithe-sigma Monte Carlo deck: {cell} ({flavour}, {corner}), one DUT per (arc, check point)
{models}
.temp {temp}
.param vdd={vdd} t0={t0} rf={ramp_factor}
{points}
{lengths}
{subckt}
vdd vpwr 0 {{vdd}}
{duts}
{measures}
.option reltol={reltol}
.meas tran lsum param='{lsum}'
* This card runs the sample whose lengths are written above. The pool sets the lengths of each
* sample by alterparam and runs its own tran command instead.
{analysis}
.end
