* TILVOX loop bench: loop gain of amp1 and amp2 in place by Tian's method, servo in normal mode
.include benches/chain_sources.spice

vemf emf vref dc 0
.csparam vdd_value = {vdd}

* CHAIN WITH PROBES
* The chain of tilvox_analog, opened at each amplifier output by a zero-volt
* probe and a current probe. Stage1 and stage2 bring their amplifier's output
* (OUT1, OUT2) and the top of their feedback resistor (FB1, FB2) out apart, so
* each probe sits between them; the slicer and the servo load FB2's side.
xbias vdd 0 ibias ib_amp1 ib_amp2 ib_dac ib_servo ib_slicer tilvox_bias
xstage1 vdd 0 inp vref sum1 amp1_out out1 ib_amp1 ib_dac code5 code4 code3 code2 code1 code0
+ tilvox_stage1
vprobe1 amp1_out out1 dc 0 ac 0
iprobe1 0 out1 dc 0 ac 0
xstage2 vdd 0 out1 vref amp2_out out2 ib_amp2 tilvox_stage2
vprobe2 amp2_out out2 dc 0 ac 0
iprobe2 0 out2 dc 0 ac 0
xservo vdd 0 vref out2 sum1 ib_servo hold fast tilvox_servo
xslicer vdd 0 out2 vref dout ib_slicer tilvox_slicer
cw_sum1 sum1 0 34f
cw_out1 out1 0 29f
cw_out2 out2 0 116f
cw_vref vref 0 221f
cw_bias ib_amp1 0 91f
cdout dout 0 100f

.control
set num_threads=1
set sense = "out2"
source benches/dc_trim.ctl
alter vhold dc = 0
op
set wr_singlescale
set wr_vecnames
option numdgt=9

* AMP1, THEN AMP2
set name = amp1
set probe = vprobe1
set inject = iprobe1
set driver = amp1_out
set load = out1
source benches/tian_probe.ctl
set name = amp2
set probe = vprobe2
set inject = iprobe2
set driver = amp2_out
set load = out2
source benches/tian_probe.ctl
.endc
.end
