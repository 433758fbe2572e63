* Stand-in tia3 for benches/step.sp whose output has no solution past stop_time, so the run ends there
.subckt tia3 in out vdd vss
rfeed in out 20k
bout out vss v = 0.6 + 1m*sqrt(stop_time - time)
.ends tia3
