Dark current of the photodiode tiles

* ngspice puts gmin across every junction, which alone would carry 1.2 pA a finger at
* 1.2 V, so it is set far below the kit's own leakage.
.option gmin=1e-18
vcathode cathode 0 dc {vr}
vsub vss 0 dc 0
xdefault a_default cathode vss photodiode
vdefault a_default 0 dc 0
xnarrow a_narrow cathode vss photodiode_narrow
vnarrow a_narrow 0 dc 0
xwide a_wide cathode vss photodiode_wide
vwide a_wide 0 dc 0
xsingle a_single cathode vss photodiode_single
vsingle a_single 0 dc 0

.control
op
let i_default = i(vdefault) * 1e12
let i_narrow = i(vnarrow) * 1e12
let i_wide = i(vwide) * 1e12
let i_single = i(vsingle) * 1e12
echo "i_default = $&i_default"
echo "i_narrow = $&i_narrow"
echo "i_wide = $&i_wide"
echo "i_single = $&i_single"
.endc
.end
