* TILVOX noise bench: input-referred at the EMF from .noise, servo in normal mode
.include cells/tilvox_analog.spice
.include benches/chain_wires.spice
.include benches/chain_sources.spice

vemf emf vref dc 0 ac 1
xdut vdd 0 inp vref vref ibias code5 code4 code3 code2 code1 code0 hold fast dout tilvox_analog
cdout dout 0 100f
.csparam vdd_value = {vdd}

.control
set num_threads=1
set sense = "xdut.out2"
source benches/dc_trim.ctl
alter vhold dc = 0
op

* SPOT NOISE AT 4 KHZ
noise v(xdut.out2, vref) vemf lin 1 4k 4k
let spot = inoise_spectrum * 1e9
echo "vn_4k_nv = $&spot"

* INTEGRATED FROM 500 HZ TO 20 KHZ
noise v(xdut.out2, vref) vemf dec 50 500 20k
let integrated = inoise_total * 1e6
echo "vn_int_uv = $&integrated"

* SPECTRUM FOR THE DATASHEET
* Referred to the EMF, and at out2. Each noise run leaves its spectrum in the
* plot before its totals.
noise v(xdut.out2, vref) vemf dec 20 10 1meg
setplot previous
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
