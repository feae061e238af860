.subckt tilvox VDD VSS INP VREFS VREF IBIAS CLK RST_N TRIM_START TRIM_LOAD
+ TRIM_IN5 TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0
+ TRIM_CODE5 TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0 TRIM_DONE DOUT
xanalog VDD VSS INP VREFS VREF IBIAS code5 code4 code3 code2 code1 code0 hold fast DOUT tilvox_analog

* INPUT BUFFERS
xbuf_clk CLK VSS VSS VDD VDD clk_b sky130_fd_sc_hd__buf_1
xbuf_rst RST_N VSS VSS VDD VDD rst_b sky130_fd_sc_hd__buf_1
xbuf_start TRIM_START VSS VSS VDD VDD start_b sky130_fd_sc_hd__buf_1
xbuf_load TRIM_LOAD VSS VSS VDD VDD load_b sky130_fd_sc_hd__buf_1
xbuf_dout DOUT VSS VSS VDD VDD dout_b sky130_fd_sc_hd__buf_1
xbuf_in5 TRIM_IN5 VSS VSS VDD VDD in5_b sky130_fd_sc_hd__buf_1
xbuf_in4 TRIM_IN4 VSS VSS VDD VDD in4_b sky130_fd_sc_hd__buf_1
xbuf_in3 TRIM_IN3 VSS VSS VDD VDD in3_b sky130_fd_sc_hd__buf_1
xbuf_in2 TRIM_IN2 VSS VSS VDD VDD in2_b sky130_fd_sc_hd__buf_1
xbuf_in1 TRIM_IN1 VSS VSS VDD VDD in1_b sky130_fd_sc_hd__buf_1
xbuf_in0 TRIM_IN0 VSS VSS VDD VDD in0_b sky130_fd_sc_hd__buf_1

* TRIM LOGIC
* The RTL runs in Icarus through d_cosim. Both bridges switch at VDD/2 so that
* an edge of DOUT never reaches the synchroniser as an unknown.
aadc [clk_b rst_b start_b load_b dout_b in5_b in4_b in3_b in2_b in1_b in0_b]
+ [d_clk d_rst d_start d_load d_dout d_in5 d_in4 d_in3 d_in2 d_in1 d_in0] tilvox_adc
atrim [d_clk d_rst d_start d_load d_dout d_in5 d_in4 d_in3 d_in2 d_in1 d_in0]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_hold d_fast d_done] tilvox_trim_rtl
adac [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_hold d_fast d_done]
+ [l_code5 l_code4 l_code3 l_code2 l_code1 l_code0 l_hold l_fast l_done] tilvox_dac
.model tilvox_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model tilvox_trim_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/tilvox_trim.vvp"] delay=1n
.model tilvox_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* OUTPUT BUFFERS
xbuf_code5 l_code5 VSS VSS VDD VDD code5 sky130_fd_sc_hd__buf_1
xbuf_code4 l_code4 VSS VSS VDD VDD code4 sky130_fd_sc_hd__buf_1
xbuf_code3 l_code3 VSS VSS VDD VDD code3 sky130_fd_sc_hd__buf_1
xbuf_code2 l_code2 VSS VSS VDD VDD code2 sky130_fd_sc_hd__buf_1
xbuf_code1 l_code1 VSS VSS VDD VDD code1 sky130_fd_sc_hd__buf_1
xbuf_code0 l_code0 VSS VSS VDD VDD code0 sky130_fd_sc_hd__buf_1
xbuf_hold l_hold VSS VSS VDD VDD hold sky130_fd_sc_hd__buf_1
xbuf_fast l_fast VSS VSS VDD VDD fast sky130_fd_sc_hd__buf_1
xbuf_port5 l_code5 VSS VSS VDD VDD TRIM_CODE5 sky130_fd_sc_hd__buf_2
xbuf_port4 l_code4 VSS VSS VDD VDD TRIM_CODE4 sky130_fd_sc_hd__buf_2
xbuf_port3 l_code3 VSS VSS VDD VDD TRIM_CODE3 sky130_fd_sc_hd__buf_2
xbuf_port2 l_code2 VSS VSS VDD VDD TRIM_CODE2 sky130_fd_sc_hd__buf_2
xbuf_port1 l_code1 VSS VSS VDD VDD TRIM_CODE1 sky130_fd_sc_hd__buf_2
xbuf_port0 l_code0 VSS VSS VDD VDD TRIM_CODE0 sky130_fd_sc_hd__buf_2
xbuf_done l_done VSS VSS VDD VDD TRIM_DONE sky130_fd_sc_hd__buf_2
.ends tilvox
