tia3 harmonic distortion of a 10 uA peak-to-peak sine at 10 MHz on a photocurrent of idc

.include $ROOT/benches/rf_temperature.spice
.include $ROOT/build/netlist/tia3_values.spice
.include $ROOT/build/netlist/tia3_params.spice

vsupply vdd 0 {vdd}
vground vss 0 dc 0
xdut in out vdd vss tia3
csource in 0 {csource}
cload out 0 {cload}
iphoto 0 in dc {idc} sin({idc} 5u 10meg 0 0 0)

* R_F at its temperature
xcorrection in out rf_correction segments={tia3_rf_segments} l={tia3_rf_l}

.control

* 20 periods from the operating point, the last 10 kept
tran 0.2n 2u 1u 0.2n

* Resample on the 0.2 ns grid and drop the closing point, so the window holds
* exactly 10 periods and the sums below are exact Fourier coefficients.
let points = 0
linearize v(out)
let points = length(v(out)) - 1
if points <> 5000
  echo "Error: thd: the transient gave $&points points in its last 10 periods, not 5000"
  quit 1
end
let wave = v(out)[0, 4999]
let phase = 2 * pi * 10e6 * time[0, 4999]

* harmonics 1 to 10
let fundamental = 2 * sqrt(mean(wave * sin(phase))^2 + mean(wave * cos(phase))^2)

* A held output leaves a fundamental of rounding error, near 1e-17 V, so one under 1 uV
* is taken as none.
if fundamental < 1u
  echo "Error: thd: the output holds no 10 MHz fundamental"
  quit 1
end

let distortion = 0
let harmonic = 2
while harmonic <= 10
  let sine = 2 * mean(wave * sin(harmonic * phase))
  let cosine = 2 * mean(wave * cos(harmonic * phase))
  let distortion = distortion + sine^2 + cosine^2
  let harmonic = harmonic + 1
end

let thd_pct = 100 * sqrt(distortion) / fundamental
echo "thd_pct = $&thd_pct"
.endc
.end
