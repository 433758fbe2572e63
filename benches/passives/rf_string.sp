Resistance of the R_F strings at the corner's temperature

.include $ROOT/benches/rf_temperature.spice
.include $ROOT/build/netlist/tia3_values.spice
.include $ROOT/build/netlist/passives_values.spice

* each string from a to ground at 10 uA, with its ring on ground and the temperature
* correction across it
itia3 0 a_tia3 dc 10u
xtia3 a_tia3 0 0 tia3_rf
xtia3_k a_tia3 0 rf_correction segments={tia3_rf_segments} l={tia3_rf_l}

ione 0 a_one dc 10u
xone a_one 0 0 rf_string_seg1
xone_k a_one 0 rf_correction segments={rf_string_seg1_segments} l={rf_string_seg1_l}

ilong 0 a_long dc 10u
xlong a_long 0 0 rf_string_seg32
xlong_k a_long 0 rf_correction segments={rf_string_seg32_segments} l={rf_string_seg32_l}

* the body's temperature factor, printed beside the figures
bk k 0 v = rf_body_factor(temper)

.control
op
let r_tia3_rf = v(a_tia3) / @itia3[dc] / 1000
let r_seg1 = v(a_one) / @ione[dc] / 1000
let r_seg32 = v(a_long) / @ilong[dc] / 1000
let k = v(k)
echo "r_tia3_rf = $&r_tia3_rf"
echo "r_seg1 = $&r_seg1"
echo "r_seg32 = $&r_seg32"
echo "k = $&k"
.endc
.end
