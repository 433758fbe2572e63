tia3 1 dB compression at 10 MHz in the dark, and the dynamic range over the input noise

.include $ROOT/benches/rf_temperature.spice
.include $ROOT/build/netlist/tia3_values.spice
.include $ROOT/build/netlist/tia3_params.spice

vsupply vdd 0 {vdd}
vground vss 0 dc 0
xdut in out vdd vss tia3
csource in 0 {csource}
cload out 0 {cload}
iphoto 0 in dc 0 ac 1 sin(0 2.5u 10meg 0 0 0)

* R_F at its temperature, and the thermal noise of its body
xcorrection in out rf_correction segments={tia3_rf_segments} l={tia3_rf_l}
xbody in out rf_noise segments={tia3_rf_segments} l={tia3_rf_l}

.control

* Amplitude steps, peak to peak. The first run sets the small-signal gain at 5 uA. Then
* steps of sqrt(2) from 12.5 uA to 400 uA run until the gain has fallen 1 dB, and three
* geometric halvings narrow the last step to 4.4 %.
let amplitude = 5u
let gain = 0
let reference = 0
let low = 0
let low_db = 0
let high = 0
let high_db = 0
let coarse = 0
let halvings = 0
let runs = 0
let amplitudes = vector(15) * 0
let distortions = vector(15) * 0
while runs < 15

  * Only the fundamental is read here, so 10 periods with the last 5 kept on a 0.5 ns
  * grid are enough. At tt they read within 0.01 % of 20 periods on 0.2 ns, in a
  * quarter of the time.
  let peak = amplitude / 2
  alter @iphoto[sin] = [ 0 $&peak 10meg 0 0 0 ]
  tran 0.5n 1u 0.5u 0.5n
  let points = 0
  linearize v(out)
  let points = length(v(out)) - 1
  if points <> 1000
    echo "Error: compress: the transient gave $&points points in its last 5 periods, not 1000"
    quit 1
  end
  let wave = v(out)[0, 999]
  let phase = 2 * pi * 10e6 * time[0, 999]
  let gain = 2 * sqrt(mean(wave * sin(phase))^2 + mean(wave * cos(phase))^2) / peak

  * A held output leaves a fundamental of rounding error, near 1e-17 V, so one under
  * 1 uV is taken as none.
  if gain * peak < 1u
    echo "Error: compress: the output holds no 10 MHz fundamental at $&amplitude A peak to peak"
    quit 1
  end

  * THD at this step, harmonics 2 to 10 as in the thd bench, over the same 5 periods
  let distortion = 0
  let harmonic = 2
  while harmonic <= 10
    let sine = 2 * mean(wave * sin(harmonic * phase))
    let cosine = 2 * mean(wave * cos(harmonic * phase))
    let distortion = distortion + sine^2 + cosine^2
    let harmonic = harmonic + 1
  end
  let amplitudes[runs] = amplitude
  let distortions[runs] = 100 * sqrt(distortion) / (gain * peak)
  destroy all
  let runs = runs + 1

  * reference gain, then the compression against it
  if reference = 0
    let reference = gain
    let low = amplitude
  else
    let compression = 20 * log10(reference / gain)
    if compression < 1
      let low = amplitude
      let low_db = compression
    else
      let high = amplitude
      let high_db = compression
    end
  end

  * next step
  if high = 0
    if coarse = 11
      echo "Error: compress: the gain has not fallen 1 dB at 400 uA peak to peak"
      quit 1
    end
    let amplitude = 12.5u * sqrt(2)^coarse
    let coarse = coarse + 1
  else
    if halvings = 3
      break
    end
    let amplitude = sqrt(low * high)
    let halvings = halvings + 1
  end
end
if halvings < 3
  echo "Error: compress: the steps ended before the bracket was narrowed"
  quit 1
end

* Amplitude and THD of every step, for the datasheet. They are written from a plot of
* their own, because wrdata writes only as many points as the plot's scale holds, and
* the scale of the constants is one point long.
let last_step = runs - 1
setplot new
let step_amplitude = amplitudes[0, $&last_step]
let step_thd = distortions[0, $&last_step]
setscale step_amplitude
wrdata compress_thd step_thd
setplot const

* 1 dB point, linear in dB between the last two steps
let i1db = 1e6 * low * (high / low)^((1 - low_db) / (high_db - low_db))

* input noise, 1 kHz to 150 MHz as in the noise bench
noise v(out) iphoto dec 40 1k 150meg
let head = inoise_total
set head = "$&head"
let swept = noise1.frequency
let last = swept[length(swept) - 1]
if last > 150meg
  echo "Error: compress: the noise sweep ran past 150 MHz, to $&last Hz"
  quit 1
end
if last < 140meg
  echo "Error: compress: the noise sweep stopped at $&last Hz"
  quit 1
end
let total = head
if last < 150meg
  noise v(out) iphoto lin 11 $&last 150meg
  let total = sqrt($head^2 + inoise_total^2)
end
if total <= 0
  echo "Error: compress: the integrated input noise is $&total A"
  quit 1
end
let in_rms = total * 1e9
let dynamic_range = 20 * log10(i1db * 1e-6 / (2 * sqrt(2)) / total)
echo "i1db = $&i1db"
echo "in_rms = $&in_rms"
echo "dynamic_range = $&dynamic_range"
.endc
.end
