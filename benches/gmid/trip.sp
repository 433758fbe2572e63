Trip point of a stage from its schematic, input tied to output

.include corner.spice
.include stage.spice

vsupply vdd 0 {vdd}
xdut x x vdd 0 stage

.control
op
let trip_mv = v(x) * 1000
echo "trip_mv = $&trip_mv"
.endc
.end
