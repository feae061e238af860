* TILVOX startup bench: a 3 mV offset trimmed at a first power-up, then a power cycle with 0.35 mV of drift, the stored code loaded and RST_N released
.include cells/tilvox_analog.spice
.include cells/tilvox.spice
.include benches/macro_wires.spice
.include benches/macro_sources.spice

* SEQUENCE
* First power-up at 0 s: search, code stored at 3.3 ms. Power off from 3.5 to
* 4.0 ms with RST_N low, then power-up, RST_N released at 4.6 ms, TRIM_LOAD
* from 4.8 to 5.2 ms and CLK stopped at 12.5 ms, after TRIM_DONE.
vsupply supply 0 pwl(0 0 0.1m {vdd} 3.5m {vdd} 3.6m 0 4.0m 0 4.1m {vdd})
vref_source vref_source 0 pwl(0 0 0.1m {vref} 3.5m {vref} 3.6m 0 4.0m 0 4.1m {vref})
vbias_supply bias_supply 0 pwl(0 0 0.1m {vdd} 3.5m {vdd} 3.6m 0 4.0m 0 4.1m {vdd})
ibias_source bias_supply ibias pwl(0 0 0.1m 1u 3.5m 1u 3.6m 0 4.0m 0 4.1m 1u)
vclock clock_source 0 pulse(0 {vdd} 50u 1u 1u 49u 100u 124)
vreset reset_source 0 pwl(0 0 0.5m 0 0.501m {vdd} 3.45m {vdd} 3.451m 0 4.6m 0 4.601m {vdd})
vstart start_source 0 pwl(0 0 0.6m 0 0.601m {vdd} 3.4m {vdd} 3.401m 0)
vload load_source 0 pwl(0 0 4.8m 0 4.801m {vdd} 5.2m {vdd} 5.201m 0)
rload load_source trim_load 1k

* PLANTED OFFSET AND DRIFT
* A 3 mV EMF at DC stands for a part with 3 mV of input offset. During the
* power cycle it grows by 0.35 mV, more than a 27 C code drifts at the
* temperature and supply ends in any of the trim bench's 30 mismatch samples
* (241 uV at worst), so the stored code is loaded into a part that has moved.
vemf emf vref pwl(0 3m 3.6m 3m 3.7m 3.35m)

* CODE STORE
* The tester's memory: TRIM_CODE latched at 3.3 ms and driven back on TRIM_IN.
vstore store_source 0 pwl(0 0 3.25m 0 3.251m {vdd} 3.35m {vdd} 3.351m 0)
astore_in [trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 store_source]
+ [s5 s4 s3 s2 s1 s0 store] store_in
alatch5 s5 store null null q5 nq5 store_latch
alatch4 s4 store null null q4 nq4 store_latch
alatch3 s3 store null null q3 nq3 store_latch
alatch2 s2 store null null q2 nq2 store_latch
alatch1 s1 store null null q1 nq1 store_latch
alatch0 s0 store null null q0 nq0 store_latch
astore_out [q5 q4 q3 q2 q1 q0] [stored5 stored4 stored3 stored2 stored1 stored0] store_out
.model store_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model store_latch d_dlatch data_delay=10n enable_delay=10n
.model store_out dac_bridge out_low=0 out_high={vdd} t_rise=1u t_fall=1u
rin5 stored5 trim_in5 1k
rin4 stored4 trim_in4 1k
rin3 stored3 trim_in3 1k
rin2 stored2 trim_in2 1k
rin1 stored1 trim_in1 1k
rin0 stored0 trim_in0 1k

.csparam code_time = 20e-3
.csparam vdd_value = {vdd}

* KLU solves these long transients a fifth to a third faster than the default
* sparse solver, with the same time points (the noise bench keeps the default)
.option klu

.control
set num_threads=1
save v(xdut.xanalog.out2) v(vref) v(vdd) v(rst_n) v(clk) v(trim_done) v(trim_code5) v(trim_code4)
+ v(trim_code3) v(trim_code2) v(trim_code1) v(trim_code0)
* After CLK stops only the servo moves, so steps of up to 5 us are enough
tran 1u 26.6m 0 5u
source benches/trim_code.ctl

* WAVEFORMS FOR THE SETTLING MEASUREMENT
let out2 = v(xdut.xanalog.out2) - v(vref)
let rst_n = v(rst_n)
let clk = v(clk)
let done = v(trim_done)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup.dat out2 rst_n clk done vdd
.endc
.end
