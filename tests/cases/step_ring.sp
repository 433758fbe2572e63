* Stand-in tia3 for benches/step.sp: a ring of ring_pp peak to peak from the step at 1 us, decaying with ring_decay
.subckt tia3 in out vdd vss
rfeed in out 20k
bout out vss v = 0.6 + u(time - 1u)*ring_pp/2*exp(-(time - 1u)/ring_decay)*sin(2*pi*ring_frequency*(time - 1u))
.ends tia3
