* tilvox_servo hold, leakage and transconductance checks
.include ../corners/tt.spice
.include ../../build/netlist/tilvox_servo.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY, REFERENCE AND BIAS
Vdd vdd 0 {vdd}
Vrefsrc refsrc 0 {vref}
Rref refsrc vref 1k
Cref vref 0 100n
Ib ib 0 1u

* CONTROLS THROUGH KIT BUFFERS
Vhold_in hold_in 0 dc 0
Vfast_in fast_in 0 dc 0
Xbuf_hold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_1
Xbuf_fast fast_in 0 0 vdd vdd fast sky130_fd_sc_hd__buf_1

* SENSE FROM AN IDEAL OUT2, OUT INTO AN IDEAL SUM1
Vsense sense vref dc 0 ac 0
Vsum out vref 0
X1 vdd 0 vref sense out ib hold fast tilvox_servo

* PROBES ON THE C NODE
* Vforce holds the C node while its current is measured. For the leakage test
* the two main-core devices on the C node get their sources at the C node
* voltage too, so that they carry no channel current and only junctions, the
* off FAST core and the hold switch are left. Each probe is 1 TOhm until it is
* switched in.
Vforce force 0 dc {vref} ac 0
Rforce force x1.cint 1e15
Efold fold_copy 0 force 0 1
Rfold fold_copy x1.fold2 1e15
Emir mir_copy 0 force 0 1
Rmir mir_copy x1.mir2 1e15
* Vheld ties the C node to VREF itself for the held leakage, so that the hold
* switch has no voltage across it and carries none of the measured current.
Vheld held vref dc 0
Rheld held x1.cint 1e15

.control
set num_threads=1
* Vectors live in the plot of their analysis, so results are kept in variables.
* Each result starts at -1e9, which marks a failed evaluation in the checks.
op
let vdd_now = v(vdd)
let vref_now = v(vref)
let vlow = -v(vref)
let ib_now = v(ib)
set vdd_value = "$&vdd_now"
set vref_value = "$&vref_now"
set vlow_value = "$&vlow"
set ib_v = "$&ib_now"

* HOLD: C node held at VREF with SENSE at either rail, gm2 offset at OUT
alter vhold_in dc = $vdd_value
alter vsense dc = $vdd_value
op
let result = -1e9
let result = (v(x1.cint) - v(vref)) * 1e3
set hold_vc_hi = "$&result"
let result = -1e9
let result = i(vsum) * 1e9
set hold_out_hi = "$&result"
alter vsense dc = $vlow_value
op
let result = -1e9
let result = (v(x1.cint) - v(vref)) * 1e3
set hold_vc_lo = "$&result"
let result = -1e9
let result = i(vsum) * 1e9
set hold_out_lo = "$&result"

* GM1 AND GM2 WITH THE C NODE FORCED AT VREF
alter rforce r = 1
alter vsense dc = 0
alter vsense ac = 1
ac lin 1 1 1
let result = -1e9
let result = abs(real(i(vforce))) * 1e9
set gm1_hold_ns = "$&result"
alter vhold_in dc = 0
ac lin 1 1 1
let result = -1e9
let result = abs(real(i(vforce))) * 1e9
set gm1_ns = "$&result"
alter vfast_in dc = $vdd_value
ac lin 1 1 1
let result = -1e9
let result = abs(real(i(vforce))) * 1e9
set gm1_fast_ns = "$&result"
alter vfast_in dc = 0
alter vsense ac = 0
alter vforce ac = 1
ac lin 1 1 1
let result = -1e9
let result = real(i(vsum)) * 1e6
set gm2_us = "$&result"

* GM1 CURRENT INTO THE C NODE WITH SENSE ON EITHER RAIL, NORMAL AND FAST
alter vforce ac = 0
alter vsense dc = $vdd_value
op
let result = -1e9
let result = i(vforce) * 1e9
set rail_hi_na = "$&result"
alter vsense dc = $vlow_value
op
let result = -1e9
let result = i(vforce) * 1e9
set rail_lo_na = "$&result"
alter vfast_in dc = $vdd_value
op
let result = -1e9
let result = i(vforce) * 1e9
set rail_lo_fast_na = "$&result"
alter vsense dc = $vdd_value
op
let result = -1e9
let result = i(vforce) * 1e9
set rail_hi_fast_na = "$&result"
alter vfast_in dc = 0
alter vsense dc = 0

* TRANSFER OVER THE WHOLE SENSE SWING AND OVER THE C NODE RANGE
let sense_lo = -$vref_value
let sense_hi = $vdd_value - $vref_value
set sense_lo_value = "$&sense_lo"
set sense_hi_value = "$&sense_hi"
dc vsense $sense_lo_value $sense_hi_value 5m
let slope = deriv(i(vforce))
let result = -1e9
let result = vecmin(slope) * 1e9
set gm1_slope_min_ns = "$&result"
alter vforce dc = $vref_value
let vc_lo = $vref_value - 0.45
let vc_hi = $vref_value + 0.45
set vc_lo_value = "$&vc_lo"
set vc_hi_value = "$&vc_hi"
dc vforce $vc_lo_value $vc_hi_value 5m
let slope = deriv(i(vsum))
let result = -1e9
let result = vecmin(slope) * 1e6
set gm2_slope_min_us = "$&result"
let result = -1e9
let result = i(vsum)[0] * 1e9
set range_lo_na = "$&result"
* The sweep's last point falls short of vc_hi whenever rounding drops a step,
* so the upper end is read from an operating point of its own.
alter vforce dc = $vc_hi_value
op
let result = -1e9
let result = i(vsum) * 1e9
set range_hi_na = "$&result"
alter vsense dc = 0
alter vforce dc = $vref_value

* LEAKAGE INTO THE C NODE, C NODE AT VREF AND 0.45 V EITHER SIDE
alter rfold r = 1
alter rmir r = 1
* gmin and abstol well below the picoampere leakage being measured
option gmin=1e-14 abstol=1e-15
set leak_pa = 0
foreach shift -0.45 0 0.45
  let vc_now = $vref_value + $shift
  set vc_value = "$&vc_now"
  alter vforce dc = $vc_value
  op
  let result = -1e9
  let result = abs(i(vforce)) * 1e12
  if result gt $leak_pa
    set leak_pa = "$&result"
  end
end

* HELD LEAKAGE, HOLD HIGH AND FAST LOW, C NODE ON VREF
* The main core's sources on the C node follow VREF with it.
alter rforce r = 1e15
alter rheld r = 1
alter vhold_in dc = $vdd_value
alter vfast_in dc = 0
op
let vref_held = v(vref)
set vref_held_value = "$&vref_held"
alter vforce dc = $vref_held_value
op
let result = -1e9
let result = abs(i(vheld)) * 1e12
set leak_held_pa = "$&result"

* CHECKS
let missing = 0
let missing = missing + ($ib_v eq -1e9)
let missing = missing + ($hold_vc_hi eq -1e9)
let missing = missing + ($hold_out_hi eq -1e9)
let missing = missing + ($hold_vc_lo eq -1e9)
let missing = missing + ($hold_out_lo eq -1e9)
let missing = missing + ($gm1_hold_ns eq -1e9)
let missing = missing + ($gm1_ns eq -1e9)
let missing = missing + ($gm1_fast_ns eq -1e9)
let missing = missing + ($gm2_us eq -1e9)
let missing = missing + ($rail_hi_na eq -1e9)
let missing = missing + ($rail_lo_na eq -1e9)
let missing = missing + ($rail_lo_fast_na eq -1e9)
let missing = missing + ($rail_hi_fast_na eq -1e9)
let missing = missing + ($gm1_slope_min_ns eq -1e9)
let missing = missing + ($gm2_slope_min_us eq -1e9)
let missing = missing + ($range_lo_na eq -1e9)
let missing = missing + ($range_hi_na eq -1e9)
let missing = missing + ($leak_pa eq -1e9)
let missing = missing + ($leak_held_pa eq -1e9)
if missing gt 0
  echo "error: $&missing results failed"
  quit 1
end

* REPORT
let hold_vc_mv = abs($hold_vc_hi)
if abs($hold_vc_lo) gt hold_vc_mv
  let hold_vc_mv = abs($hold_vc_lo)
end
let hold_out_na = $hold_out_hi
if abs($hold_out_lo) gt abs(hold_out_na)
  let hold_out_na = $hold_out_lo
end
echo "ib_v = $ib_v"
echo "hold_vc_mv = $&hold_vc_mv"
echo "hold_out_na = $&hold_out_na"
echo "gm1_ns = $gm1_ns"
echo "gm1_fast_ns = $gm1_fast_ns"
echo "gm1_hold_ns = $gm1_hold_ns"
echo "gm2_us = $gm2_us"
echo "gm1_rail_lo_na = $rail_lo_na"
echo "gm1_rail_hi_na = $rail_hi_na"
echo "gm1_rail_lo_fast_na = $rail_lo_fast_na"
echo "gm1_rail_hi_fast_na = $rail_hi_fast_na"
echo "gm1_slope_min_ns = $gm1_slope_min_ns"
echo "gm2_slope_min_us = $gm2_slope_min_us"
echo "range_lo_na = $range_lo_na"
echo "range_hi_na = $range_hi_na"
echo "leak_pa = $leak_pa"
echo "leak_held_pa = $leak_held_pa"
quit 0
.endc
.end
