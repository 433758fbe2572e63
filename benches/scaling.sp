Finger-array drain current, 32 fingers against one, at VGS = VDS = vdd/2

vsupply vdd 0 {vdd}
vgate_n gate_n 0 {vdd/2}
vgate_p gate_p 0 {vdd/2}

* NMOS: source and bulk at ground, drain through its own 0 V meter
vn32 meter_n32 drain_n32 0
vn1 meter_n1 drain_n1 0
vdrain_n meter_n 0 {vdd/2}
rmeter_n32 meter_n meter_n32 0.001
rmeter_n1 meter_n meter_n1 0.001
xn32 drain_n32 gate_n 0 0 nfet_array_nf32
xn1 drain_n1 gate_n 0 0 nfet_array_nf1

* PMOS: source and bulk at vdd
vp32 drain_p32 meter_p 0
vp1 drain_p1 meter_p 0
vdrain_p meter_p 0 {vdd/2}
xp32 drain_p32 gate_p vdd vdd pfet_array_nf32
xp1 drain_p1 gate_p vdd vdd pfet_array_nf1

.control
op
let nfet_ratio = i(vn32) / (32 * i(vn1))
let pfet_ratio = i(vp32) / (32 * i(vp1))
let nfet_id1 = i(vn1) * 1e6
let pfet_id1 = i(vp1) * 1e6
echo "nfet_ratio = $&nfet_ratio"
echo "pfet_ratio = $&pfet_ratio"
echo "nfet_id1_ua = $&nfet_id1"
echo "pfet_id1_ua = $&pfet_id1"
.endc
.end
