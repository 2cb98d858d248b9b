power_control VDDD trip, VDDD ramped up and back with the bias present
.param ramp = 100u

* supplies, bias and EN, which follows VDDD
Vvdd VDD 0 {vdd}
Vvddd VDDD 0 PWL(0 0 {ramp} {vddd} {2 * ramp} 0)
Vvbn VBN 0 0.9
Vvbp VBP 0 {vdd - 1.2}
Ren VDDD EN 1k

Xpc VDD VDDD 0 EN VBN VBP OFF ON DLO OK_R OFF_G OFF_H OFF_B OK_B power_control

* Use gear and a tight reltol, and steps of at most 2 ns in the run below. The falling trip
* is regenerative, and the run stopped there with 'timestep too small' without gear, and
* at slow_hot with 10 ns steps.
.option method=gear reltol=1e-4
.save v(VDD) v(VDDD) v(OFF_B)

.control
echo "vddd_trip: VDDD ramped to its corner level and back, 100 us each way"
tran 10n 200u 0 2n

* OFF_B falls as OFF releases on the way up, and rises again on the way down
let half = 0.5 * v(VDD)[0]
let rising = -1
let falling = -1
meas tran rising find v(VDDD) when v(OFF_B)=$&half fall=1
meas tran falling find v(VDDD) when v(OFF_B)=$&half rise=1 td=100u
if rising = -1 | falling = -1
  echo "vddd_trip: OFF_B did not cross VDD/2 both ways"
  quit 1
end

* trip levels and hysteresis
let hysteresis_mv = 1e3 * (rising - falling)
echo "vddd_trip_v = $&rising"
echo "vddd_trip_falling_v = $&falling"
echo "vddd_hysteresis_mv = $&hysteresis_mv"
.endc
.end
