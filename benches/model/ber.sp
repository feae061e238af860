* TILVOX make ber: the Verilog-A chain on a batch of frames, with seeded noise (an estimate)
.include corner.spice
.include tilvox_chain_parameters.spice
.param stop_time = 10m
.csparam stop_time = {stop_time}

* SUPPLY AND REFERENCE
vsupply vdd 0 dc {vdd}
vref_source vref_source 0 dc {vref}
rref vref_source vref 1k
cref vref 0 100n

* EMF, COIL AND NOISE
* The frames come from emf.txt. coil_noise.txt holds the noise of the coil's
* 10 Ohm in series with the EMF, amp_noise.txt the chain's own noise referred
* to amp1's input, behind the coil. Both are seeded series at 1 us points.
.model emf_file filesource (file="emf.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model coil_noise_file filesource (file="coil_noise.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model amp_noise_file filesource (file="amp_noise.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
aemf %vd([clean vref]) emf_file
acoil_noise %vd([emf clean]) coil_noise_file
rcoil emf coil 10
lcoil coil inp 1m
ccoil inp vref 2.2n
aamp_noise %vd([chain_in inp]) amp_noise_file

* CHAIN
nchain chain_in vref out1 out2 dout vdd 0 tilvox_chain_corner
cdout dout 0 100f

.control
set num_threads=1
save v(clean) v(vref) v(dout) v(vdd) v(out2)
tran 1u $&stop_time 0 1u
let emf = v(clean) - v(vref)
let dout = v(dout)
let vdd = v(vdd)
let out2 = v(out2) - v(vref)
* on the 1 us grid, which every half-bit and edge of DOUT is read from
linearize emf dout vdd out2
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ber.dat emf dout vdd out2
quit 0
.endc
.end
