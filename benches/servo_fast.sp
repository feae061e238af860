* TILVOX servo bench in the FAST window: hold released with FAST held high, code 32, then a 10 uV EMF step with a 10 us edge
.include cells/tilvox_analog.spice

* MACRO AS TILVOX DRIVES IT
* The trim logic is left out: HOLD and FAST come from the bench, and the code
* lines and the DOUT load are the same kit buffers that tilvox places, so the
* top-level wire loads of benches/macro_wires.spice apply unchanged.
.subckt fast_window_top VDD VSS INP VREFS VREF IBIAS HOLD_IN FAST_IN DOUT
xanalog VDD VSS INP VREFS VREF IBIAS code5 code4 code3 code2 code1 code0 hold fast DOUT tilvox_analog
xbuf_hold HOLD_IN VSS VSS VDD VDD hold sky130_fd_sc_hd__buf_1
xbuf_fast FAST_IN VSS VSS VDD VDD fast sky130_fd_sc_hd__buf_1
xbuf_code5 VDD VSS VSS VDD VDD code5 sky130_fd_sc_hd__buf_1
xbuf_code4 VSS VSS VSS VDD VDD code4 sky130_fd_sc_hd__buf_1
xbuf_code3 VSS VSS VSS VDD VDD code3 sky130_fd_sc_hd__buf_1
xbuf_code2 VSS VSS VSS VDD VDD code2 sky130_fd_sc_hd__buf_1
xbuf_code1 VSS VSS VSS VDD VDD code1 sky130_fd_sc_hd__buf_1
xbuf_code0 VSS VSS VSS VDD VDD code0 sky130_fd_sc_hd__buf_1
xbuf_dout DOUT VSS VSS VDD VDD dout_b sky130_fd_sc_hd__buf_1
.ends fast_window_top

.include benches/macro_wires.spice

* SUPPLY, REFERENCE AND BIAS
vsupply supply 0 pwl(0 0 0.1m {vdd})
vref_source vref_source 0 pwl(0 0 0.1m {vref})
vbias_supply bias_supply 0 pwl(0 0 0.1m {vdd})
ibias_source bias_supply ibias pwl(0 0 0.1m 1u)
rsupply supply vdd 2
rref vref_source vref 1k
cref vref 0 100n
rbias bias_supply ibias 100meg

* CONTROL
* Hold is asserted from power-up, so the start-up aid wakes gm1's core, and
* released at 0.5 ms. FAST stays high to the end, so the servo acquires and
* answers the step in its fast mode.
vhold hold_source 0 pwl(0 0 0.1m {vdd} 0.5m {vdd} 0.501m 0)
rhold hold_source hold_in 1k
vfast fast_source 0 pwl(0 0 0.1m {vdd})
rfast fast_source fast_in 1k

* COIL AND EMF STEP
* The step comes 4.5 ms after the release, when acquisition has ended at
* every corner.
vemf emf vref pwl(0 0 5m 0 5.01m 10u)
rcoil emf coil 10
lcoil coil inp 1m
ccoil inp vref 2.2n

* MACRO AND ITS LOADS
xdut vdd 0 inp vref vref ibias hold_in fast_in dout fast_window_top
cdout dout 0 100f

.option klu

.control
set num_threads=1
save v(xdut.xanalog.out2) v(vref) v(emf)
* The 10 us edge and the first 100 us of the answer need steps of 2 us at most
tran 1u 9m 0 2u
let out2 = v(xdut.xanalog.out2) - v(vref)
let emf = v(emf) - v(vref)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata servo_fast.dat out2 emf
.endc
.end
