* Temperature correction of an xhigh_po feedback string
*
* ngspice holds the body of sky130_fd_pr__res_xhigh_po at its tnom value of 25 C and
* drops its tc1 and tc2, while the heads keep theirs. rf_correction is placed across
* a string of `segments` segments of l um and adds a linear conductance, so the string
* reads k R_body + R_heads. R_body, R_heads and k follow the model that signoff
* simulates, models_resistors.spice of the combined library (subckt
* sky130_fd_pr__res_xhigh_po, model resbody for the body and reshead for the heads),
* at w = 0.35 um. The corner's includes and its temp_c must come first.
*
* We keep the heads out of the correction rather than add (1/k - 1)/R_body alone.
* That shorter form scales the heads too and reads 0.5 % low at ss (6 segments of
* 1.75 um, 85 C).

.subckt rf_correction a b segments=1 l=1

* body and heads at 25 C
.param sheet = {sw_sky130_fd_pr__res_xhigh_po_rs}
.param width = {0.35 - 0.056 + 2*sw_polycd - 0.0672*max(0.69 - 0.35, 0)}
.param body = {segments*sheet*(l - 0.0592)/width}
.param heads = {2*segments*sw_poly_head_res*188.2/(width + 1.41)}

* temperature factors of resbody and reshead
.param rise = {temp_c - 25}
.param body_factor = {1 + (-1.47e-3 - 5e-7*sheet)*rise + 2.7e-6*rise*rise}
.param head_factor = {1 - 4.3e-4*rise - 1.3e-5*rise*rise}

* what ngspice simulates, and what the string should read
.param simulated = {body + head_factor*heads}
.param wanted = {body_factor*body + head_factor*heads}

* A G element rather than a resistor, because the conductance is negative when
* k is above 1 (ff), and a controlled source adds no noise.
gcorrection a b a b {1/wanted - 1/simulated}

.ends rf_correction
