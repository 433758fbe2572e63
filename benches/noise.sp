tia3 input-referred noise current from 1 kHz to 150 MHz

.include $ROOT/benches/rf_temperature.spice
.include $ROOT/build/netlist/tia3_values.spice
.include $ROOT/build/netlist/tia3_params.spice

vsupply vdd 0 {vdd}
vground vss 0 dc 0
xdut in out vdd vss tia3
csource in 0 {csource}
cload out 0 {cload}
iinput 0 in dc 0 ac 1

* R_F at its temperature, and the thermal noise of its body
xcorrection in out rf_correction segments={tia3_rf_segments} l={tia3_rf_l}
xbody in out rf_noise segments={tia3_rf_segments} l={tia3_rf_l}

.control

* ngspice's decade sweep stops at the last point of its grid below 150 MHz, so a
* short linear sweep from there adds the rest of the band.
noise v(out) iinput dec 40 1k 150meg
wrdata noise_density noise1.inoise_spectrum
let head = inoise_total
set head = "$&head"
let swept = noise1.frequency
let last = swept[length(swept) - 1]
if last > 150meg
  echo "Error: noise: the sweep ran past 150 MHz, to $&last Hz"
  quit 1
end
if last < 140meg
  echo "Error: noise: the sweep stopped at $&last Hz"
  quit 1
end
let total = head
if last < 150meg
  noise v(out) iinput lin 11 $&last 150meg
  let total = sqrt($head^2 + inoise_total^2)
end

if total <= 0
  echo "Error: noise: the integrated input noise is $&total A"
  quit 1
end

let in_rms = total * 1e9
echo "in_rms = $&in_rms"
.endc
.end
