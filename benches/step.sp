tia3 start-up and step response, output ringing in the last 200 ns

.include $ROOT/benches/rf_temperature.spice
.include $ROOT/build/netlist/tia3_values.spice
.include $ROOT/build/netlist/tia3_params.spice

vsupply vdd 0 pwl(0 0 100n {vdd})
vground vss 0 dc 0
xdut in out vdd vss tia3
csource in 0 {csource}
cload out 0 {cload}
iphoto 0 in dc {idc}
istep 0 in pwl(0 0 1u 0 1.001u 0.5u)

* R_F at its temperature
xcorrection in out rf_correction segments={tia3_rf_segments} l={tia3_rf_l}

.control

* The run starts from every node at 0 rather than from .ic, because .ic cannot reach
* the pieces of a net under extraction while uic does.
tran 0.2n 2u 0 0.2n uic
wrdata step_out v(out)

* an aborted run can still hold a few points past 1.8 us
let last = time[length(time) - 1]
if last < 2u
  echo "Error: step: the run stopped at $&last s"
  quit 1
end

let high = -1e3
let low = 1e3
meas tran high max v(out) from=1.8u to=2u
meas tran low min v(out) from=1.8u to=2u
if high < low
  echo "Error: step: no output extremes in the last 200 ns"
  quit 1
end

* The photocurrent pulls the output down, so the step must lower it by about 0.5 uA
* times Z. A step that never reached the input would leave a quiet loop that passes.
let before = -1e3
let after = -1e3
meas tran before find v(out) at=0.99u
meas tran after find v(out) at=1.8u
if before < -1e2 or after < -1e2
  echo "Error: step: no output level before or after the step"
  quit 1
end
let step_mv = (before - after) * 1000
if step_mv < 1
  echo "Error: step: the 0.5 uA step lowered the output by $&step_mv mV"
  quit 1
end

let ring = (high - low) * 1000
echo "step_mv = $&step_mv"
echo "ring = $&ring"
.endc
.end
