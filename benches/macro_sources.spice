* SUPPLY, REFERENCE AND BIAS
rsupply supply vdd 2
rref vref_source vref 1k
cref vref 0 100n
rbias bias_supply ibias 100meg

* CONTROL INPUTS
rclock clock_source clk 1k
rreset reset_source rst_n 1k
rstart start_source trim_start 1k

* COIL
rcoil emf coil 10
lcoil coil inp 1m
ccoil inp vref 2.2n

* MACRO AND ITS LOADS
xdut vdd 0 inp vref vref ibias clk rst_n trim_start trim_load
+ trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_done dout tilvox
cdout dout 0 100f
cdone trim_done 0 100f
ccode5 trim_code5 0 100f
ccode4 trim_code4 0 100f
ccode3 trim_code3 0 100f
ccode2 trim_code2 0 100f
ccode1 trim_code1 0 100f
ccode0 trim_code0 0 100f
