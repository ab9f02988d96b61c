* lithe-sigma device table: {device} W {w} um, terminal currents and charges against (vd, vg, vs)
{models}
.temp {temp}
* vs and the length are set by alterparam before each sweep
.param l_d={l0} vsp=0
vd d 0 0
vg g 0 0
vs s 0 {{vsp}}
vb b 0 {vb}
x1 d g s b sky130_fd_pr__{device} w={w} l={{l_d}}
.save i(vd) i(vs) @m.x1.msky130_fd_pr__{device}[qd] @m.x1.msky130_fd_pr__{device}[qs]
.dc vd {low} {high} {step} vg {low} {high} {step}
.end
