Start-up and step response of a sized block, output ringing at the end

.include corner.spice
.include rf_temperature.spice
.include dut.spice
.include params.spice

vdd vdd 0 pwl(0 0 100n {vdd})
xdut in out vdd 0 dut
csource in 0 {csource}
cload out 0 {cload}
iphoto 0 in dc {idc}
istep 0 in pwl(0 0 1u 0 1.001u 0.5u)

.control
* every node starts at 0
tran 0.2n 2u 0 0.2n uic

* seeded so that a failed meas leaves high below low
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
