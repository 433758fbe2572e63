* Temperature correction of an xhigh_po feedback string
*
* ngspice holds the body of sky130_fd_pr__res_xhigh_po at its tnom value of 25 C and
* drops its tc1 and tc2, because the kit writes it as a voltage-dependent resistance.
* The heads keep theirs. rf_correction is placed across a string of `segments`
* segments of l um and adds a linear conductance, so the string reads
* k R_body + R_heads at the circuit's temperature. k is taken from model resbody and
* the head factor from model reshead of the combined library's
* continuous/models_resistors.spice (lines 195 and 197, subckt
* sky130_fd_pr__res_xhigh_po from line 161), at w = 0.35 um. The corner's model
* includes must come first.
*
* rf_noise adds the body's thermal noise, which ngspice leaves out for the same reason,
* as a noiseless current across the string. Its density is 4kT k R_body/(k R_body + R_heads)^2,
* the body's k R_body seen through the heads. The heads are plain resistors and keep
* their own noise, so noise of the whole string would count them twice.
*
* Both factors read ngspice's temper, so a .temp line is all that a bench needs.
* We keep the heads out of the correction rather than add (1/k - 1)/R_body alone.
* That shorter form scales the heads too and reads 0.5 % low at ss (6 segments of
* 1.75 um, 85 C).

* temperature factors of resbody and reshead
.func rf_body_factor(t) {1 + (-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs)*(t - 25) + 2.7e-6*(t - 25)^2}
.func rf_head_factor(t) {1 - 4.3e-4*(t - 25) - 1.3e-5*(t - 25)^2}

* scale = 0 leaves the string uncorrected, for a bench that reads R_F both ways
.subckt rf_correction a b segments=1 l=1 scale=1

* body and heads at 25 C
.param width = {0.35 - 0.056 + 2*sw_polycd - 0.0672*max(0.69 - 0.35, 0)}
.param body = {segments*sw_sky130_fd_pr__res_xhigh_po_rs*(l - 0.0592)/width}
.param heads = {2*segments*sw_poly_head_res*188.2/(width + 1.41)}

* A B source rather than a resistor, because the conductance is negative when k is
* above 1 (ff), and a controlled source adds no noise. temper is only known to
* B sources, so the conductance cannot be a .param.
bcorrection a b i = scale*v(a, b)*(1/(rf_body_factor(temper)*body + rf_head_factor(temper)*heads) - 1/(body + rf_head_factor(temper)*heads))

.ends rf_correction

.subckt rf_noise a b segments=1 l=1

* body and heads at 25 C
.param width = {0.35 - 0.056 + 2*sw_polycd - 0.0672*max(0.69 - 0.35, 0)}
.param body = {segments*sw_sky130_fd_pr__res_xhigh_po_rs*(l - 0.0592)/width}
.param heads = {2*segments*sw_poly_head_res*188.2/(width + 1.41)}

* The resistor's noise current flows in the loop through vsense, and bnoise copies it
* across the string. A resistor's value cannot follow temper, so rsense holds the body
* at 25 C (noise 4kT/R_body) and the copy's gain carries k: squared, it gives
* k R_body R_body/(k R_body + R_heads)^2.
vsense sense 0 dc 0
rsense sense 0 {body}
bnoise a b i = i(vsense)*sqrt(rf_body_factor(temper))*body/(rf_body_factor(temper)*body + rf_head_factor(temper)*heads)

.ends rf_noise
