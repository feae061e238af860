* TILVOX stage1 loop bench: loop gain of amp1 in the drawn first stage by Tian's method, loaded by the second stage
.include build/netlist/tilvox_bias.spice
.include build/netlist/tilvox_amp2.spice
.include cells/tilvox_feedback2.spice
.include cells/tilvox_stage2.spice

* SUPPLY, REFERENCE AND BIAS
vsupply supply 0 dc {vdd}
rsupply supply vdd 2
vref_source vref_source 0 dc {vref}
rref vref_source vref 1k
cref vref 0 100n
vbias_supply bias_supply 0 dc {vdd}
ibias_source bias_supply ibias dc 1u
rbias bias_supply ibias 100meg

* CODE 32
vmsb msb_source 0 dc {vdd}
rcode5 msb_source d5 1k
rcode4 d4 0 1k
rcode3 d3 0 1k
rcode2 d2 0 1k
rcode1 d1 0 1k
rcode0 d0 0 1k

* COIL, EMF AT ZERO
vemf emf vref dc 0
rcoil emf coil 10
lcoil coil inp 1m
ccoil inp vref 2.2n

* STAGE1 OPENED BETWEEN OUT1 AND FB1
xbias vdd 0 ibias ib_amp1 ib_amp2 ib_dac ib_servo ib_slicer tilvox_bias
vservo_pin vdd ib_servo dc 0
vslicer_pin vdd ib_slicer dc 0
xstage1 vdd 0 inp vref sum1 amp1_out out1 ib_amp1 ib_dac d5 d4 d3 d2 d1 d0 tilvox_stage1
vprobe amp1_out out1 dc 0 ac 0
iprobe 0 out1 dc 0 ac 0

* SECOND STAGE AS LOAD
* Its reference is set to out1's operating point, so that amp2 stays out of
* the rails and out1 sees amp2's input as in the chain.
xstage2 vdd 0 out1 vref2 out2 out2 ib_amp2 tilvox_stage2
vref2_source vref2_source 0 dc {vref}
rref2 vref2_source vref2 1k
cref2 vref2 0 100n

* WIRE LOADS OF THE CHAIN
cw_out1 out1 0 150f
cw_sum1 sum1 0 80f
cw_vref vref 0 300f
cw_bias ib_amp1 0 50f

.control
set num_threads=1
op
let centre = v(out1)
alter vref2_source dc = $&centre
op
let out1_mv = 1e3 * (v(out1) - v(vref))
let out2_mv = 1e3 * (v(out2) - v(vref2))
echo "out1_mv = $&out1_mv"
echo "out2_mv = $&out2_mv"
set wr_singlescale
set wr_vecnames
option numdgt=9

* VOLTAGE, THEN CURRENT INJECTION
set name = amp1
set probe = vprobe
set inject = iprobe
set driver = amp1_out
set load = out1
source benches/tian_probe.ctl
.endc
.end
