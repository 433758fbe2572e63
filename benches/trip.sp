Stage trip point and small-signal gain at the trip point

vsupply vdd 0 {vdd}
vin in 0 dc 0 ac 1
xdut in out vdd 0 stage

.control
op
let supply = v(vdd)
dc vin 0 $&supply 0.5m
meas dc trip when v(out)=v(in)
let trip_mv = trip * 1000
echo "trip_mv = $&trip_mv"

* small signal around the input held at the trip point
set trip = $&trip
alter vin dc = $trip
op
let offset_mv = (v(out) - v(in)) * 1000
let idd_ua = -i(vsupply) * 1e6
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
ac lin 1 1k 1k
let gain = mag(v(out))
echo "gain = $&gain"
let edge = gain / sqrt(2)
set edge = $&edge

* the input is driven ideally, so the one pole left is that of the output node
ac dec 40 1meg 100g
let response = mag(v(out))
meas ac pole when response=$edge fall=1
let pole_mhz = pole / 1e6
echo "pole_mhz = $&pole_mhz"
.endc
.end
