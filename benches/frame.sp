* TILVOX frame bench: power-up, trim search, acquisition window, then 20 and 50 uV frames at 4 and 2 kbit/s
.include cells/tilvox_analog.spice
.include cells/tilvox.spice
.include benches/macro_wires.spice
.include benches/frame_stimulus.spice
.include benches/macro_sources.spice
.include benches/load_idle.spice

.csparam frame_stop = {frame_stop}
.csparam idle_from = {idle_from}
.csparam idle_to = {idle_to}
.csparam code_time = {idle_to}
.csparam vdd_value = {vdd}

* KLU solves these long transients a fifth to a third faster than the default
* sparse solver, with the same time points (the noise bench keeps the default)
.option klu

.control
set num_threads=1
save v(dout) v(emf) v(vref) v(vdd) v(xdut.xanalog.out2) v(clk) v(trim_done) v(xdut.hold) v(trim_code5) v(trim_code4) v(trim_code3)
+ v(trim_code2) v(trim_code1) v(trim_code0) i(vsupply) i(vbias_supply)
tran 1u $&frame_stop 0 2u

* IDLE CURRENT
meas tran supply_avg avg i(vsupply) from=$&idle_from to=$&idle_to
meas tran bias_avg avg i(vbias_supply) from=$&idle_from to=$&idle_to
let idd = -1e6 * (supply_avg + bias_avg)
echo "idd_ua = $&idd"
source benches/trim_code.ctl

* WAVEFORMS FOR THE HALF-BIT CHECKER
let dout = v(dout)
let emf = v(emf) - v(vref)
let vdd = v(vdd)
let done = v(trim_done)
let clk = v(clk)
let hold = v(xdut.hold)
let out2 = v(xdut.xanalog.out2) - v(vref)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata frame.dat dout emf vdd done clk hold out2
.endc
.end
