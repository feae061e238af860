* TILVOX make ber: transistor chain noise at out2, referred to amp1's input behind the coil
.include header.spice
.include cells.spice
.include cells/tilvox_analog.spice
.include benches/chain_wires.spice
.include benches/chain_sources.spice

* A zero-volt source between the coil and INP: .noise referred to it gives
* the chain's noise at amp1's input, where make ber injects it.
vemf emf vref dc 0 ac 0
vbehind inp chain_in dc 0 ac 0
xdut vdd 0 chain_in vref vref ibias code5 code4 code3 code2 code1 code0 hold fast dout tilvox_analog
cdout dout 0 100f
.csparam vdd_value = {vdd}

.control
set num_threads=1
set sense = "xdut.out2"
source benches/dc_trim.ctl
alter vhold dc = 0
set wr_singlescale
set wr_vecnames
option numdgt=7

* EMF TO OUT2, FOR THE COIL RESISTOR'S SHARE
alter vemf ac = 1
ac dec 20 1 10meg
let gain = mag(v(xdut.out2) - v(vref))
wrdata emf_gain.dat gain
alter vemf ac = 0

* CHAIN NOISE WITH THE COIL RESISTOR SILENT
alter rcoil noisy = 0
noise v(xdut.out2, vref) vbehind dec 20 1 10meg
setplot previous
let out2 = onoise_spectrum
let input = inoise_spectrum
wrdata chain_noise.dat out2 input
quit 0
.endc
.end
