tia3 small-signal transimpedance, bandwidth and peaking, and R_F read at DC

.include $ROOT/benches/rf_temperature.spice
.include $ROOT/build/netlist/tia3_values.spice
.include $ROOT/build/netlist/tia3_params.spice

vsupply vdd 0 {vdd}
vground vss 0 dc 0
xdut in out vdd vss tia3
csource in 0 {csource}
cload out 0 {cload}
iphoto 0 in dc {idc} ac 1

* a 1 uA step on top of idc for reading R_F
itest 0 in dc 0

.param rf_scale=1
xcorrection in out rf_correction segments={tia3_rf_segments} l={tia3_rf_l} scale={rf_scale}
bk k 0 v = rf_body_factor(temper)

.control

* R_F as ngspice has it
* At DC the gates draw nothing and C_F is open, so the step flows through R_F alone.
alterparam rf_scale=0
reset
dc itest 0 1u 1u
let drop = v(in) - v(out)
if length(drop) ne 2
  echo "Error: ac: the R_F sweep gave no two points"
  quit 1
end
let rf_kohm = (drop[1] - drop[0]) / 1u / 1k
let k = v(k)[0]
echo "rf_kohm = $&rf_kohm"
echo "k = $&k"

* R_F with the temperature correction, which the sweep below keeps
alterparam rf_scale=1
reset
dc itest 0 1u 1u
let drop = v(in) - v(out)
if length(drop) ne 2
  echo "Error: ac: the corrected R_F sweep gave no two points"
  quit 1
end
let rf_corrected_kohm = (drop[1] - drop[0]) / 1u / 1k
echo "rf_corrected_kohm = $&rf_corrected_kohm"

alter itest dc = 0
ac dec 40 1k 10g

* |Z| for the datasheet, in the run's own folder
wrdata ac_z vm(out)

* A failed meas leaves its vector as it was, so each one is seeded with a value
* that it cannot return and tested, and the run stops with an error.
let z1 = -1
meas ac z1 find vm(out) at=1meg
if z1 < 0
  echo "Error: ac: no |Z| at 1 MHz"
  quit 1
end

let edge = z1 * 10^(-3/20)
let f3db = -1
meas ac f3db when vm(out)=edge fall=1 from=1meg
if f3db < 0
  echo "Error: ac: |Z| does not fall 3 dB below its 1 MHz value by 10 GHz"
  quit 1
end

let zmax = -1
meas ac zmax max vm(out) from=1meg to=10g
if zmax < 0
  echo "Error: ac: no greatest |Z| above 1 MHz"
  quit 1
end

let zt_1mhz = z1 / 1k
let bw_3db = f3db / 1meg
let peaking = 0
if zmax > z1
  let peaking = 20 * log10(zmax / z1)
end
echo "zt_1mhz = $&zt_1mhz"
echo "bw_3db = $&bw_3db"
echo "peaking = $&peaking"
.endc
.end
