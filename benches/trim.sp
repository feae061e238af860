* TILVOX trim bench: offset before trim, the search on operating points, the residual, then the same code at -40 and 85 C at both supply limits
.include cells/tilvox_analog.spice
.include benches/chain_wires.spice
.include benches/chain_sources.spice

vemf emf vref dc 0
xdut vdd 0 inp vref vref ibias code5 code4 code3 code2 code1 code0 hold fast dout tilvox_analog
cdout dout 0 100f
.csparam vdd_value = {vdd}

.control
set num_threads=1
set sense = "xdut.out2"
set sense1 = "xdut.out1"
option temp=27
alter vsupply dc = 1.80
alter vref_source dc = 0.90
alter vbias_supply dc = 1.80
let vdd_value = 1.80

* OFFSET BEFORE TRIM
* Code 32 and the servo held, as the logic leaves them during reset.
alter vcode5 dc = $&vdd_value
source benches/offset_search.ctl
if $offset_found eq 1
  echo "offset_before_uv = $offset_uv"
end

* SEARCH AND RESIDUAL AT 27 C AND 1.80 V
* The search of the logic, decided on operating points with the servo held;
* the logic itself searches in the frame, servo and startup benches.
source benches/dc_trim.ctl
source benches/offset_search.ctl
if $offset_found eq 1
  let magnitude = abs($offset_uv)
  echo "residual_signed_uv = $offset_uv"
  echo "residual_uv = $&magnitude"
end
alter vemf dc = 0
op
let held = 1e3 * abs(v(xdut.xservo.cint) - v(vref))
echo "cnode_mv = $&held"

* SAME CODE AT THE TEMPERATURE AND SUPPLY ENDS
set names = ( cold_low cold_high hot_low hot_high )
set temperatures = ( -40 -40 85 85 )
set supplies = ( 1.71 1.89 1.71 1.89 )
set worst_residual = 0
set worst_out2 = 0
set all_found = $offset_found
set index = 1
while $index le 4
  set name = $names[$index]
  option temp=$temperatures[$index]
  let vdd_value = $supplies[$index]
  let half = vdd_value / 2
  alter vsupply dc = $&vdd_value
  alter vref_source dc = $&half
  alter vbias_supply dc = $&vdd_value
  source benches/offset_search.ctl
  if $offset_found eq 0
    echo "residual at $name beyond the 4 mV search range"
    set all_found = 0
  else
    echo "residual_{$name}_uv = $offset_uv"
  end
  alter vhold dc = 0
  op
  let away = 1e3 * abs(v(xdut.out2) - v(vref))
  echo "out2_{$name}_mv = $&away"
  let worse = max(abs($offset_uv), $worst_residual)
  set worst_residual = "$&worse"
  let worse = max(away, $worst_out2)
  set worst_out2 = "$&worse"
  let next = $index + 1
  set index = "$&next"
end
if $all_found eq 1
  echo "residual_max_uv = $worst_residual"
end
echo "out2_max_mv = $worst_out2"
.endc
.end
