* TILVOX model bench: the Verilog-A chain from the EMF through the coil
.include header.spice
.include tilvox_chain_parameters.spice

* SUPPLY AND REFERENCE
vsupply vdd 0 dc {vdd}
vref_source vref_source 0 dc {vref}
rref vref_source vref 1k
cref vref 0 100n

* COIL AND CHAIN
vemf emf vref dc 0 ac 1
rcoil emf coil 10
lcoil coil inp 1m
ccoil inp vref 2.2n
nchain inp vref out1 out2 dout vdd 0 tilvox_chain_corner
cdout dout 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 20 1 10meg
let gain = mag(v(out2) - v(vref))
wrdata model_ac.dat gain

* SPOT NOISE AT 4 KHZ
noise v(out2, vref) vemf lin 1 4k 4k
let spot = inoise_spectrum
echo "model_vn_4k = $&spot"

quit 0
.endc
.end
