Small-signal transimpedance, bandwidth, peaking and supply current of a sized block

.include corner.spice
.include rf_temperature.spice
.include dut.spice
.include params.spice

vdd vdd 0 {vdd}
xdut in out vdd 0 dut
csource in 0 {csource}
cload out 0 {cload}
iphoto 0 in dc {idc} ac 1

.control
op
let supply = -i(vdd) * 1e6
set idd = "$&supply"

ac dec 40 1k 10g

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
meas ac f3db when vm(out)=edge fall=1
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

let zt_1mhz = z1 / 1000
let bw_3db = f3db / 1e6
let peaking = 0
if zmax > z1
  let peaking = 20 * log10(zmax / z1)
end
echo "zt_1mhz = $&zt_1mhz"
echo "bw_3db = $&bw_3db"
echo "peaking = $&peaking"
echo "idd = $idd"
.endc
.end
