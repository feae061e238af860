* TILVOX model bench: stage1, stage2 and the servo alone, for the parameters of the Verilog-A model
.include header.spice
.include cells.spice
.include benches/model/block_sources.spice

* TRIM CODE 32
* the neutral code, at which the search starts
vcode5 code5 0 dc {vdd}
vcode4 code4 0 dc 0
vcode3 code3 0 dc 0
vcode2 code2 0 dc 0
vcode1 code1 0 dc 0
vcode0 code0 0 dc 0

* STAGE 1
* Its input comes from a source on VREF, and a current source reaches sum1.
vin1 in1 vref dc 0 ac 0
isum 0 sum1 dc 0 ac 0
xstage1 vdd 0 in1 vref sum1 out1 out1 ib_amp1 ib_dac code5 code4 code3 code2 code1 code0 tilvox_stage1
cw_out1 out1 0 150f
cw_sum1 sum1 0 80f

* STAGE 2, LOADING STAGE 1
* The coupling keeps stage1's offset times 159 out of stage2. Stage2 and its
* loads have a VREF of their own, because the signal current of out2 through
* Rf2 and Rg2 would otherwise move stage1's VREF by about 70 times its input
* and mix amp1's common-mode gain into stage1's response.
vref2_source vref2_source 0 dc {vref}
rref2 vref2_source vref2 1k
cref2 vref2 0 100n
ccouple out1 couple 1
rcouple couple vref2 1g
xstage2 vdd 0 couple vref2 out2 out2 ib_amp2 tilvox_stage2
cw_out2 out2 0 150f

* SLICER AND SERVO, LOADING STAGE 2
* The servo's capacitor node is held on VREF by vcint, its output current
* runs into vout, and its sense input is out2.
xslicer vdd 0 out2 vref2 dout ib_slicer tilvox_slicer
cdout dout 0 100f
vhold hold 0 dc 0
vfast fast 0 dc 0
xservo vdd 0 vref2 out2 servo_out ib_servo hold fast tilvox_servo
vout servo_out vref2 dc 0
vcint xservo.cint vref2 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* made before any analysis, so that it outlives the plot of the first run
let gm1_100 = 0

* STAGES AND GM1, FROM STAGE1'S INPUT
* gm1 is read at the lowest frequency and its own pole from its phase at 1 kHz
alter vin1 ac = 1
ac dec 20 10 10meg
let h1 = mag((v(out1) - v(vref)) / (v(in1) - v(vref)))
let h2 = mag((v(out2) - v(vref2)) / (v(couple) - v(vref2)))
let gm1 = i(vcint) / (v(out2) - v(vref2))
wrdata stages.dat h1 h2
let gm1_low = real(gm1[0])
let gm1_pole = -1000 * real(gm1[40]) / imag(gm1[40])
echo "gm1 = $&gm1_low"
echo "gm1_pole = $&gm1_pole"
let gm1_100 = gm1[20]
alter vin1 ac = 0

* CAPACITOR NODE AND SUM1
* One run drives the capacitor node and sum1 at 100 Hz. The current into
* sum1 raises a gm1 current through out2 of about a thousandth of the
* capacitor's, which is taken off with gm1 at 100 Hz from the first run.
alter vcint ac = 1
alter isum ac = 1n
ac lin 1 100 100
let ycap = gm1_100 * (v(out2) - v(vref2)) - i(vcint)
let cservo = imag(ycap) / (2 * pi * 100)
let gout1 = real(ycap)
let gm2 = real(i(vout) / (v(xservo.cint) - v(vref2)))
let rsum1 = -real(v(out1) - v(vref)) / 1n
echo "cservo = $&cservo"
echo "gout1 = $&gout1"
echo "gm2 = $&gm2"
echo "rsum1 = $&rsum1"
alter vcint ac = 0
alter isum ac = 0

* NOISE AT STAGE1'S INPUT
noise v(out1, vref) vin1 dec 5 10 100k
setplot previous
let density = inoise_spectrum
wrdata stage1_noise.dat density

quit 0
.endc
.end
