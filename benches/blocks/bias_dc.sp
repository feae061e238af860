* tilvox_bias output currents with every output pin held from 0.4 to 1.4 V
.include ../corners/tt.spice
.include ../../build/netlist/tilvox_bias.spice

* SUPPLY AND REFERENCE CURRENT
Vdd vdd 0 {vdd}
Ibias vdd ibias 1u
Rbias vdd ibias 100meg

* OUTPUTS HELD AT ONE PIN VOLTAGE
Vpin pin 0 0.4
Vamp1 pin amp1 0
Vamp2 pin amp2 0
Vdac pin dac 0
Vservo pin servo 0
Vslicer pin slicer 0

Xdut vdd 0 ibias amp1 amp2 dac servo slicer tilvox_bias

.control
set num_threads=1
dc Vpin 0.4 1.4 0.05

* SUNK CURRENT OF EVERY OUTPUT OVER THE SWEEP
let iout_min_ua = 1e6 * vecmin(i(vamp1))
let iout_max_ua = 1e6 * vecmax(i(vamp1))
foreach probe vamp2 vdac vservo vslicer
  let low = 1e6 * vecmin(i($probe))
  let high = 1e6 * vecmax(i($probe))
  let iout_min_ua = iout_min_ua * (iout_min_ua le low) + low * (low lt iout_min_ua)
  let iout_max_ua = iout_max_ua * (iout_max_ua ge high) + high * (high gt iout_max_ua)
end
let spread_pct = 100 * (iout_max_ua - iout_min_ua) / iout_min_ua
let ibias_v = v(ibias)[0]
echo "RESULTS"
print iout_min_ua iout_max_ua spread_pct ibias_v
.endc
.end
