tia3 supply current and output level in the dark

.include $ROOT/build/netlist/tia3_params.spice

vsupply vdd 0 {vdd}
vground vss 0 dc 0
xdut in out vdd vss tia3
csource in 0 {csource}
cload out 0 {cload}

.control
op
let idd = -i(vsupply) * 1e6
let vout_dc = v(out) * 1000
echo "idd = $&idd"
echo "vout_dc = $&vout_dc"
.endc
.end
