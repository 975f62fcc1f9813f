* preamp offset

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
ibias vdd ibias 20u

* differential input around vocm (23/40 of the supply), through the amplifier's 2.4 kohm output
vcm cm 0 {0.575*vdd}
vin vin 0 0
esp spx cm vin 0 0.5
esn snx cm vin 0 -0.5
rsp spx sp 2.4k
rsn snx sn 2.4k

xdut sp sn pp pn en ibias vdd vss gulsa_preamp

.control
set num_threads=1
dc vin -50m 50m 0.25m
meas dc crossing when v(pp)=v(pn)
let offset_mv = crossing*1000
echo "offset_mv = $&offset_mv"
.endc

.end
