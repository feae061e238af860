* TILVOX model bench: slicer thresholds and delay at out2, and stage2's output limits
.include header.spice
.include cells.spice
.include benches/model/block_sources.spice

* STIMULUS AT STAGE2'S INPUT
* A triangle of +-2.5 mV moves out2 by about +-0.4 V at 0.2 mV/us for the
* thresholds. A rise and a fall at 0.05 V/us at out2, near its slope at a
* 20 uV edge, give the delay, and two plateaus of 20 mV the output limits.
.param ramp = 2m
.param steep = 16u
.param t1 = {2 * ramp}
.param t2 = {t1 + 100u}
.param t3 = {t2 + steep}
.param t4 = {t3 + 100u}
.param t5 = {t4 + steep}
.param t6 = {t5 + 100u}
.param t7 = {t6 + 200u}
.param tend = {t7 + 200u}
vin2 in2 vref dc 0 pwl(0 -2.5m {ramp} 2.5m {t1} -2.5m {t2} -2.5m {t3} 2.5m {t4} 2.5m
+ {t5} -2.5m {t6} -2.5m {t6 + 1u} 20m {t7} 20m {t7 + 1u} -20m {tend} -20m)
.csparam ramp = {ramp}
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam t4 = {t4}
.csparam t6 = {t6}
.csparam t7 = {t7}
.csparam tend = {tend}

* STAGE2 AND THE SLICER
xstage2 vdd 0 in2 vref out2 out2 ib_amp2 tilvox_stage2
cw_out2 out2 0 150f
xslicer vdd 0 out2 vref dout ib_slicer tilvox_slicer
cdout dout 0 100f

.control
set num_threads=1
save v(out2) v(vref) v(dout) v(vdd)
tran 0.5u $&tend 0 1u
let level = v(dout) / v(vdd)
let overdrive = v(out2) - v(vref)

* SWITCHING TIMES
* a failed meas keeps its old value, so each time starts out invalid
let t_high = -1
let t_low = -1
let t_rise = -1
let t_fall = -1
meas tran t_high when level=0.5 rise=1 from=0 to=$&ramp
meas tran t_low when level=0.5 fall=1 from=$&ramp to=$&t1
meas tran t_rise when level=0.5 rise=1 from=$&t2 to=$&t4
meas tran t_fall when level=0.5 fall=1 from=$&t4 to=$&t6
if t_high le 0 | t_low le 0 | t_rise le 0 | t_fall le 0
  echo "error: DOUT did not switch on every ramp"
  quit 1
end

* THRESHOLDS AND DELAY
* The delay is timed from out2's crossing of the threshold on the steep
* ramps; the triangle reaches DOUT that much later, so the thresholds are
* read again at the switching time less the delay.
meas tran first_high find overdrive at=$&t_high
meas tran first_low find overdrive at=$&t_low
let cross_rise = -1
let cross_fall = -1
meas tran cross_rise when overdrive=$&first_high rise=1 from=$&t2 to=$&t4
meas tran cross_fall when overdrive=$&first_low fall=1 from=$&t4 to=$&t6
if cross_rise le 0 | cross_fall le 0
  echo "error: out2 did not cross a threshold on the steep ramps"
  quit 1
end
let delay_rise = t_rise - cross_rise
let delay_fall = t_fall - cross_fall
let before_high = t_high - delay_rise
let before_low = t_low - delay_fall
meas tran threshold_high find overdrive at=$&before_high
meas tran threshold_low find overdrive at=$&before_low
echo "threshold_high = $&threshold_high"
echo "threshold_low = $&threshold_low"
echo "delay_rise = $&delay_rise"
echo "delay_fall = $&delay_fall"

* OUTPUT LIMITS, AT THE END OF EACH PLATEAU
let end_high = t7 - 1u
let end_low = tend - 1u
meas tran out2_high find v(out2) at=$&end_high
meas tran out2_low find v(out2) at=$&end_low
echo "out2_high = $&out2_high"
echo "out2_low = $&out2_low"
quit 0
.endc
.end
