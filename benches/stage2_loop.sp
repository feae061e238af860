* TILVOX stage2 loop bench: loop gain of amp2 in the drawn second stage by Tian's method, loaded by the slicer and the servo
.include build/netlist/tilvox_bias.spice
.include build/netlist/tilvox_servo.spice
.include build/netlist/tilvox_slicer.spice

* SUPPLY, REFERENCE AND BIAS
vsupply supply 0 dc {vdd}
rsupply supply vdd 2
vref_source vref_source 0 dc {vref}
rref vref_source vref 1k
cref vref 0 100n
vbias_supply bias_supply 0 dc {vdd}
ibias_source bias_supply ibias dc 1u
rbias bias_supply ibias 100meg
xbias vdd 0 ibias ib_amp1 ib_amp2 ib_dac ib_servo ib_slicer tilvox_bias
vamp1_pin vdd ib_amp1 dc 0
vdac_pin vdd ib_dac dc 0

* INPUT
* out1 stands in as a quiet source; its level is trimmed below so that out2
* sits at VREF, as the servo holds it in the chain.
vin_source in 0 dc {vref}

* STAGE2 OPENED BETWEEN OUT2 AND FB2
xstage2 vdd 0 in vref amp2_out out2 ib_amp2 tilvox_stage2
vprobe amp2_out out2 dc 0 ac 0
iprobe 0 out2 dc 0 ac 0

* LOADS ON OUT2
* The servo senses out2 in normal mode and drives a held node in place of
* sum1; the slicer compares out2 with VREF.
vhold hold 0 dc 0
vfast fast 0 dc 0
vsum1 sum1_source 0 dc {vref}
rsum1 sum1_source sum1 10k
xservo vdd 0 vref out2 sum1 ib_servo hold fast tilvox_servo
xslicer vdd 0 out2 vref dout ib_slicer tilvox_slicer
cdout dout 0 100f

* WIRE LOADS OF THE CHAIN
cw_out2 out2 0 150f
cw_vref vref 0 300f

.control
set num_threads=1
op
let step = (v(out2) - v(vref)) / 159
let level = v(in) - step
alter vin_source dc = $&level
op
let step = (v(out2) - v(vref)) / 159
let level = v(in) - step
alter vin_source dc = $&level
op
let out2_mv = 1e3 * (v(out2) - v(vref))
let in_mv = 1e3 * (v(in) - v(vref))
echo "out2_mv = $&out2_mv"
echo "in_mv = $&in_mv"
set wr_singlescale
set wr_vecnames
option numdgt=9

* VOLTAGE, THEN CURRENT INJECTION
set name = amp2
set probe = vprobe
set inject = iprobe
set driver = amp2_out
set load = out2
source benches/tian_probe.ctl
.endc
.end
