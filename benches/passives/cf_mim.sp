Capacitance of the C_F capacitors at 1 MHz

* The top plates are driven together and each bottom plate returns through its own
* 0 V source, so each current holds only the capacitance between the plates.
vtop top 0 dc 0 ac 1
xtia3 top b_tia3 tia3_cf
vtia3 b_tia3 0 dc 0
xsmall top b_small cf_mim_1x1
vsmall b_small 0 dc 0
xlarge top b_large cf_mim_6x6
vlarge b_large 0 dc 0
xodd top b_odd cf_mim_odd
vodd b_odd 0 dc 0

* Each bottom plate's current flows into its source's positive node, so the susceptance
* reads positive. An in-phase current would inflate the magnitude, so only the imaginary
* part is read.
.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_tia3_cf = imag(i(vtia3)) / omega * 1e15
let c_1x1 = imag(i(vsmall)) / omega * 1e15
let c_6x6 = imag(i(vlarge)) / omega * 1e15
let c_odd = imag(i(vodd)) / omega * 1e15
echo "c_tia3_cf = $&c_tia3_cf"
echo "c_1x1 = $&c_1x1"
echo "c_6x6 = $&c_6x6"
echo "c_odd = $&c_odd"
.endc
.end
