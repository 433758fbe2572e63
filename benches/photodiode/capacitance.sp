Junction capacitance of the photodiode tiles at 1 MHz

* Each anode is driven through its own source at {vr} below its cathode, and the
* substrate and cathode are AC ground, as at the TIA's input, so each current holds
* the junction and the anode's wiring to both.
vcathode cathode 0 dc {vr}
vsub vss 0 dc 0
xdefault a_default cathode vss photodiode
vdefault a_default 0 dc 0 ac 1
xnarrow a_narrow cathode vss photodiode_narrow
vnarrow a_narrow 0 dc 0 ac 1
xwide a_wide cathode vss photodiode_wide
vwide a_wide 0 dc 0 ac 1
xsingle a_single cathode vss photodiode_single
vsingle a_single 0 dc 0 ac 1

* The capacitance is the susceptance alone. An in-phase current, such as rounding across
* the kit diode's series resistance, would inflate the magnitude. Each source's current
* flows into its positive node, so a capacitive load reads a negative imaginary part.
.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_default = -imag(i(vdefault)) / omega * 1e15
let c_narrow = -imag(i(vnarrow)) / omega * 1e15
let c_wide = -imag(i(vwide)) / omega * 1e15
let c_single = -imag(i(vsingle)) / omega * 1e15
echo "c_default = $&c_default"
echo "c_narrow = $&c_narrow"
echo "c_wide = $&c_wide"
echo "c_single = $&c_single"
.endc
.end
