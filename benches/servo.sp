* TILVOX servo bench: power-up, RST_N release and the acquisition window at code 32, then a 10 uV EMF step with a 100 us edge
.include cells/tilvox_analog.spice
.include cells/tilvox.spice
.include benches/macro_wires.spice
.include benches/servo_stimulus.spice
.include benches/macro_sources.spice
.include benches/load_idle.spice

.csparam servo_stop = {servo_stop}

* KLU solves these long transients a fifth to a third faster than the default
* sparse solver, with the same time points (the noise bench keeps the default)
.option klu

.control
set num_threads=1
save v(xdut.xanalog.out2) v(vref) v(emf) v(trim_done) v(vdd)
* After CLK stops only the servo moves, so steps of up to 5 us are enough
tran 1u $&servo_stop 0 5u
let out2 = v(xdut.xanalog.out2) - v(vref)
let emf = v(emf) - v(vref)
let done = v(trim_done)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata servo.dat out2 emf done vdd
.endc
.end
