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

let ring = (high - low) * 1000
echo "ring = $&ring"
.endc
.end
