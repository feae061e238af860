.include benches/chain_sources.spice

* MACRO
* VREFS is joined to VREF at the coil. The macro's VREF returns through
* rreturn, 1 mOhm in the main runs and 2 Ohm in the run of the Kelvin
* reference. ccouple stands for a coupling from out2 to INP on the top level,
* a zeptofarad in the main runs and 2 fF in the run of the damped tank.
vemf emf vref dc 0 ac 1
xdut vdd 0 inp vref vref_return ibias code5 code4 code3 code2 code1 code0 hold fast dout tilvox_analog
rreturn vref vref_return 1m
ccouple xdut.out2 inp 1e-21
cdout dout 0 100f
.csparam vdd_value = {vdd}

.control
set num_threads=1
set sense = "xdut.out2"
source benches/dc_trim.ctl
alter vhold dc = 0
op
set wr_singlescale
set wr_vecnames
option numdgt=7

* EMF TO OUT2
ac dec 40 1 10meg
let gain = mag(v(xdut.out2) - v(vref))
wrdata ac.dat gain

* COIL RESONANCE
* Its 3 dB width is about 1.6 kHz undamped, far below the steps of the wide sweep.
ac lin 481 60k 180k
let gain = mag(v(xdut.out2) - v(vref))
wrdata ac_peak.dat gain

* SUPPLY TO OUT2
alter vemf ac = 0
alter vsupply ac = 1
ac dec 40 100 1meg
let gain = mag(v(xdut.out2) - v(vref))
wrdata psr.dat gain
alter vsupply ac = 0
alter vemf ac = 1

* 2 FF FROM OUT2 TO INP
alter ccouple capacitance = 2f
ac dec 40 1 10meg
let gain = mag(v(xdut.out2) - v(vref))
wrdata ac_couple.dat gain
ac lin 481 60k 180k
let gain = mag(v(xdut.out2) - v(vref))
wrdata ac_couple_peak.dat gain
alter ccouple capacitance = 1e-21

* 2 OHM IN THE VREF RETURN
alter rreturn resistance = 2
op
ac dec 40 1k 10k
let gain = mag(v(xdut.out2) - v(vref))
wrdata ac_return.dat gain
.endc
