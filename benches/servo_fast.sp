* TILVOX servo bench in the FAST window: hold released with FAST held high, code 32, then a 10 uV EMF step with a 10 us edge
.include cells/tilvox_analog.spice
.include benches/chain_wires.spice
.include benches/chain_sources.spice

* MACRO
* The trim logic is left out: the bench's sources drive HOLD, FAST and the
* code lines through the kit buffers of chain_sources.
vemf emf vref pwl(0 0 5m 0 5.01m 10u)
xdut vdd 0 inp vref vref ibias code5 code4 code3 code2 code1 code0 hold fast dout tilvox_analog
cdout dout 0 100f
.csparam vdd_value = {vdd}

.option klu

.control
set num_threads=1
save v(xdut.out2) v(vref) v(emf)

* SEQUENCE
* Code 32 and FAST rise with the supply. Hold is asserted from power-up, so
* the start-up aid wakes gm1's core, and released at 0.5 ms. FAST stays high
* to the end, so the servo acquires and answers the step 4.5 ms after the
* release in its fast mode.
let high = vdd_value
alter @vcode5[pwl] = [ 0 0 0.1m $&high ]
alter @vfast[pwl] = [ 0 0 0.1m $&high ]
alter @vhold[pwl] = [ 0 0 0.1m $&high 0.5m $&high 0.501m 0 ]

* The 10 us edge and the first 100 us of the answer need steps of 2 us at most
tran 1u 9m 0 2u
let out2 = v(xdut.out2) - v(vref)
let emf = v(emf) - v(vref)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata servo_fast.dat out2 emf
.endc
.end
