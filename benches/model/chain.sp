* TILVOX model bench: the transistor chain from the EMF, trimmed as in the ac bench
.include header.spice
.include cells.spice
.include cells/tilvox_analog.spice
.include benches/chain_wires.spice
.include benches/chain_sources.spice

vemf emf vref dc 0 ac 1
xdut vdd 0 inp vref vref ibias code5 code4 code3 code2 code1 code0 hold fast dout tilvox_analog
cdout dout 0 100f
.csparam vdd_value = {vdd}

.control
set num_threads=1
set sense = "xdut.out2"

* OFFSET BEFORE TRIM, CODE 32, SERVO HELD
alter vhold dc = $&vdd_value
alter vcode5 dc = $&vdd_value
op
let out1_untrimmed = v(xdut.out1) - v(vref)
echo "out1_untrimmed = $&out1_untrimmed"

source benches/dc_trim.ctl

* TRIMMED OFFSET, SERVO HELD
op
let out1_trimmed = v(xdut.out1) - v(vref)
echo "out1_trimmed = $&out1_trimmed"

* EMF TO OUT2, SERVO RUNNING
alter vhold dc = 0
ac dec 20 1 10meg
let gain = mag(v(xdut.out2) - v(vref))
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata chain_ac.dat gain
quit 0
.endc
.end
