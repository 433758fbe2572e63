* Stand-in tia3 for benches/step.sp: the output falls by step_drop at the step at 1 us and rings
* there with ring_pp peak to peak, decaying with ring_decay
.subckt tia3 in out vdd vss
rfeed in out 20k
bout out vss v = 0.6 - u(time - 1u)*step_drop + u(time - 1u)*ring_pp/2*exp(-(time - 1u)/ring_decay)*sin(2*pi*ring_frequency*(time - 1u))
.ends tia3
