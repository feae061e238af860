* TILVOX chain AC bench: EMF to out2 through the coil model, servo in normal mode
.include cells/tilvox_stage2.spice
.include cells/tilvox_analog.spice
.include benches/chain_sources.spice

vemf emf vref dc 0 ac 1
xdut vdd 0 inp vref ibias code5 code4 code3 code2 code1 code0 hold fast dout tilvox_analog
cdout dout 0 100f
.csparam vdd_value = {vdd}

.control
set num_threads=1
set sense = "xdut.out2"
source benches/dc_trim.ctl
alter vhold dc = 0
op
ac dec 40 1 10meg
let gain = mag(v(xdut.out2) - v(vref))
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ac.dat gain

* COIL RESONANCE
* Its 3 dB width is about 1.6 kHz, far below the steps of the wide sweep.
ac lin 481 60k 180k
let gain = mag(v(xdut.out2) - v(vref))
wrdata ac_peak.dat gain
.endc
.end
