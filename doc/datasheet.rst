TILVOX low-frequency magnetic receiver
======================================

TILVOX is a SKY130 hard macro for the secure element of a payment SIM card.
It receives the 20 to 50 uV that a point-of-sale reader induces in the
card's coil and delivers a differential Manchester stream at 2 to 4 kbit/s
on DOUT. Two direct-coupled non-inverting class-AB stages of gain 159 each
amplify the coil voltage against VREF, with no coupling capacitor between
them. A comparator with 40 mV of hysteresis slices the second output. A
6-bit current DAC trims the input offset at wafer probe, through an on-chip
successive-approximation search, and a subthreshold gm-C servo removes what
the trim leaves and sets the lower band edge near 150 Hz. The macro takes
VREF and a 1 uA bias current from outside and runs from one 1.8 V supply.

::

    coil (outside)          stage1                          stage2                 slicer
    EMF-10R-1mH-+-- INP --+-->[amp1]--+-- out1 -->[amp2]--+-- out2 -->[comp+hyst]--> DOUT
     2.2nF      |       Rdamp  |  Rf1 |            |  Rf2 |                 ^
    VREFS ------+---------+----+-[Rg1]+ sum1  VREF +-[Rg2]+          VREF --+
                                  ^   ^                    |
                     trimdac -----+   +----- servo <-------+  (senses out2 - VREF)
                     ^ code[5:0]            ^ hold, fast
                     +------- tilvox_trim (SAR, 10 kHz) <---- DOUT

VREFS is the input's own reference: the 10 kOhm damping resistor (Rdamp)
and Rg1 return on it, and it is joined to VREF only outside the macro, at
the coil's cold end. Stage2's Rg2, the servo and the slicer return on VREF.

Every figure in this sheet names its source. Chain figures come from the
run named under Characteristics, which simulates the extractions of the five
drawn blocks (stage1, stage2, the servo, the slicer and the bias) joined by
the macro's schematic, with the top-level wire loads read from the macro's
extraction. The rows of the analog macro's own configuration simulate the
flat extraction of the whole drawn macro. Model figures come from the
Verilog-A model of the chain, whose parameters are taken from block
simulations at the same corner.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - use
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
     - one supply for the analog blocks and the logic
   * - INP
     - in
     - VREF +- 50 uV
     - hot end of the coil
   * - VREFS
     - in
     - VREF
     - the input's own reference: the damping resistor and Rg1; join it to VREF at the coil's cold end and nowhere else
   * - VREF
     - in
     - VDD/2
     - reference of stage2, the servo and the slicer
   * - IBIAS
     - in
     - 1 uA sunk
     - bias reference, into an NMOS diode
   * - CLK
     - in
     - 10 kHz CMOS
     - trim and acquisition clock, may stop once TRIM_DONE is high
   * - RST_N
     - in
     - CMOS
     - low: logic reset, code 32, servo held
   * - TRIM_START
     - in
     - CMOS
     - a rising edge starts the search, and the servo stays held while it is high
   * - TRIM_LOAD, TRIM_IN[5:0]
     - in
     - CMOS
     - load a stored code after RST_N is released
   * - TRIM_CODE[5:0]
     - out
     - CMOS
     - trim code, read back for storage
   * - TRIM_DONE
     - out
     - CMOS
     - the acquisition window after the last release of hold has ended
   * - DOUT
     - out
     - CMOS
     - sliced differential Manchester stream

Every logic pin passes through a sky130_fd_sc_hd__buf_1 inside the macro.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - typ
     - max
     - unit
   * - supply VDD
     - 1.71
     - 1.80
     - 1.89
     - V
   * - ambient temperature
     - -40
     - 27
     - 85
     - C
   * - VREF (source 1 kOhm with 100 nF or stiffer)
     -
     - VDD/2
     -
     - V
   * - IBIAS, sunk into the macro
     -
     - 1.0
     -
     - uA
   * - CLK during trim and acquisition
     -
     - 10
     -
     - kHz
   * - coil: series inductance, series resistance, parallel capacitance
     -
     - 1 mH, 10 Ohm, 2.2 nF
     -
     -

The benches feed VDD through 2 Ohm, VREF through 1 kOhm with 100 nF to
ground, IBIAS from a current source with 100 MOhm across it, and the logic
inputs through 1 kOhm with 1 us edges. The corners of the CI run are tt
(1.80 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C), ff_cold
(1.89 V, -40 C) and ff_hot (1.89 V, 85 C), with resistors and capacitors at
their high values on ss and low values on ff.

Characteristics
---------------

The table is generated from the clean-clone CI run of commit f0467c1 on 8
cores (`HOME=$(mktemp -d) bash .ci/run`, all five configurations SIGNOFF
PASS). Min and max are taken over the five corners, or over the 30
fixed-seed mismatch samples at tt for the rows that state samples; typ is
the tt corner. "drawn blocks extracted" means that every bench held the
extractions of the five drawn blocks (stage1, stage2, the servo, the slicer
and the bias, each from Magic with every capacitance and its parallel
fingers merged) with the top-level wire loads of the macro's extraction,
and the kit's buffers from the kit's SPICE netlists, which signoff reports
as "met on the schematic"; "model" means the Verilog-A chain, "RTL" the trim
logic in Icarus and "routed logic" the trim logic after the OpenROAD flow.
A limit of at least 200 and at most 200 half-bits means every half-bit of
the frames was decoded right. The rows return_shift, peak_couple and
chain_gain were also read on the whole macro's flat extraction
(signoff/tilvox_analog.toml) in the same run: 87.884 to 88.125 dB, -0.0117
to -0.0082 dB and 5.04 to 9.07 dB.

.. include:: characteristics.rst

The servo's step response is judged in both of its modes. In the normal
mode (servo bench, the step about 6 ms after TRIM_DONE, 100 us edge)
servo_overshoot reads 0.000 to 0.002%. In the fast mode that follows every
release of hold (servo_fast bench, hold released with FAST held high to the
end, 10 us edge) servo_overshoot_fast reads 0.001 to 0.004%. Both rows are
also run in the servo's own configuration (signoff/tilvox_servo.toml) with
the same figures.

Model
-----

A Verilog-A model of the chain (model/tilvox_chain.va, compiled by OpenVAF)
stands for the transistors where a run would be too long, as in the
sensitivity sweep below. Each stage is its closed-loop gain with a single
pole from the amplifier's GBW and soft output limits, the servo is an
integrator (gm1, its pole, C and the leak of the C node) on out2 that feeds
gm2's current into the first summing node, amp1 carries the input offset and
white and flicker noise, and the slicer has its hysteresis, offset and
delay. The coil stays outside the model, as in the transistor benches. The
model bench sets every parameter at each corner from block simulations of
the same corner and compares the model's chain gain at 4 kHz with that of
the transistors (row model_gain).

.. list-table::
   :header-rows: 1

   * - parameter, from block runs
     - tt
     - ss_hot
     - ff_cold
   * - stage1 gain, amp1 GBW (MHz)
     - 158.9, 8.29
     - 158.7, 6.56
     - 158.9, 10.68
   * - stage2 gain, amp2 GBW (MHz)
     - 158.8, 7.94
     - 158.5, 6.33
     - 158.8, 10.12
   * - servo gm1 (nS), C (pF), gm2 (uS)
     - 1.03, 53.4, 0.961
     - 0.882, 59.6, 0.831
     - 1.30, 47.5, 1.15
   * - amp1 white noise (nV/rtHz), flicker at 1 Hz (nV/rtHz)
     - 15.6, 678
     - 18.2, 721
     - 12.8, 639
   * - slicer hysteresis (mV), delay (us)
     - 41.5, 1.43
     - 47.7, 1.67
     - 34.7, 1.15
   * - model against transistors: gain at 4 kHz (dB)
     - 88.12 / 88.00
     - 88.03 / 87.88
     - 88.21 / 88.13
   * - model against transistors: lower edge (Hz)
     - 139 / 134
     - 106 / 102
     - 196 / 191

The figures are those of the model bench in the CI run of commit f0467c1,
with the transistor chain's figures from the same bench and corner (drawn
blocks extracted).

Supply current
--------------

The planned budget of each block at tt is below. The measured figure is the
supply_current row: VDD and IBIAS together over an idle window of the frame
bench with CLK stopped.

.. list-table::
   :header-rows: 1

   * - block
     - budget (uA)
   * - amp1
     - 34
   * - trim DAC
     - 4
   * - amp2
     - 16
   * - servo
     - 2
   * - slicer
     - 5
   * - bias block
     - 6
   * - trim logic (CLK stopped: leakage only)
     - 1
   * - IBIAS
     - 1
   * - total planned
     - 69
   * - measured at tt, drawn blocks extracted
     - 58.4 (VDD and IBIAS, CI run of commit f0467c1)

Supply rejection
----------------

The macro shares VDD with the secure element's logic. The ac bench drives
VDD alone with the EMF at zero and divides the EMF's gain to out2 by the
supply's, so the figure is the ripple at VDD that gives the same out2 as a
given EMF (CI run of commit f0467c1, drawn blocks extracted):

.. list-table::
   :header-rows: 1

   * - corner
     - at 4 kHz (dB)
     - at 20 kHz (dB)
   * - tt
     - 72.59
     - 58.94
   * - ss_cold
     - 73.18
     - 59.53
   * - ss_hot
     - 70.30
     - 56.93
   * - ff_cold
     - 74.80
     - 61.14
   * - ff_hot
     - 72.61
     - 58.95

.. image:: plot_psr.png

A ripple of amplitude r on VDD appears at out2 as an EMF of r divided by
the rejection. Lined up against the signal, it takes that much off the
EMF, so it costs 1 dB of sensitivity when r divided by the rejection equals
12.2% of the EMF at the sensitivity limit (10^(1/20) - 1). Taking 20 uV,
the specification's amplitude, at which make ber saw no frame error in
1,000 at either swept corner and rate (section Sensitivity), that is
2.44 uV at the EMF, or this peak ripple at VDD:

.. list-table::
   :header-rows: 1

   * - corner
     - at 4 kHz (mV)
     - at 20 kHz (mV)
   * - tt
     - 10.4
     - 2.16
   * - ss_cold
     - 11.1
     - 2.31
   * - ss_hot
     - 8.0
     - 1.71
   * - ff_cold
     - 13.4
     - 2.78
   * - ff_hot
     - 10.4
     - 2.16

A ripple that does not line up with the bits costs less. Above the band the
rejection falls with the coil's response to the EMF, to about 50 dB near
60 kHz, and peaks at the coil's resonance, where the EMF's own gain peaks;
a ripple there is filtered only by the decision at each half-bit's centre.

Trim at wafer probe
-------------------

The input offset of amp1 (sigma about 0.6 mV before trim over 30 mismatch
samples) is trimmed once at wafer probe and the code is stored in the secure
element's non-volatile memory. At every power-up the stored code is loaded.

Search at probe:

1. Power the part with the inputs shorted: the coil, or the probe across INP
   and VREF, must hold the EMF at zero. Apply VREF and IBIAS, then CLK at
   10 kHz.
2. Release RST_N at least 0.5 ms after VDD is up.
3. Raise TRIM_START and keep it high. The logic holds the servo's capacitor
   at VREF, sets code 32, waits four cycles and decides the six bits from
   the MSB, each on the third CLK edge after its trial. The code is final
   25 CLK edges after TRIM_START rises.
4. Read TRIM_CODE[5:0] no sooner than 26 CLK cycles (2.6 ms) after the
   rising edge, while TRIM_START is still high. The servo stays held, so the
   code read is the trim alone.
5. Store the code.
6. Lower TRIM_START. Hold is released, the servo runs eight times faster for
   64 CLK cycles, and TRIM_DONE then rises. CLK may stop once TRIM_DONE is
   high.

Load at power-up:

1. Apply VDD, VREF, IBIAS and CLK, and release RST_N. The release starts an
   acquisition window with code 32.
2. Set TRIM_IN[5:0] to the stored code and raise TRIM_LOAD for at least
   three CLK cycles with TRIM_IN stable. The code is taken on the third CLK
   edge after TRIM_LOAD rises.
3. The servo is held for four more cycles, then runs its 64-cycle
   acquisition window. TRIM_DONE rises about 71 CLK cycles (7.1 ms) after
   TRIM_LOAD rises, and CLK may stop from then on.
4. out2 enters the band of 50 mV around VREF 3.1 to 3.8 ms after the
   release of RST_N and stays in it until the acquisition window ends.
   When it ends, as TRIM_DONE rises, out2 leaves the band for 9 to 12 us,
   by up to 0.22 V, and DOUT may change state once then. Ignore DOUT until
   0.1 ms after TRIM_DONE rises.

What was run (startup bench, CI run of commit f0467c1, at each of the five
corners: tt, and ss at 1.71 V and ff at 1.89 V, each at -40 and 85 C): a
3 mV EMF at DC stands for a part with 3 mV of input offset; the search finds
its code at a first power-up (codes 49 to 55 over the corners) and the bench
stores it; the supply is cycled, and while it is off the offset grows by
0.35 mV, more than the 27 C code of any of the trim bench's 30 mismatch
samples drifts at the temperature and supply ends (241 uV at worst in the
same run). RST_N is released 0.5 ms after the supply returns and the stored
code is loaded 0.2 ms later. The startup row reads the last time out2 leaves
the band, which is the excursion at the end of the window: 7.26 ms at every
corner, against 20 ms. The excursion comes from the drawn servo's wiring: the
complement of FAST couples 23 fF into the gate of gm2's output mirror
(TILVOX design notes, Layout of the macro). In a run of the
same bench at tt outside CI, with the servo's schematic of commit f0467c1
in place of its extraction, out2 entered the band 3.72 ms after the release
and stayed in it to the end of the run.

RST_N released 0.5 ms after the supply with neither a search nor a load was
run only at code 32 on a part with no mismatch (servo bench): out2 then
stays within 4.0 to 10.6 mV of VREF from 1 ms after TRIM_DONE until the EMF
step (row servo_quiet_after_done). This shows that the servo's bias is
ready when hold falls. It shows nothing about an untrimmed part with
mismatch, whose offset may lie beyond the 0.8 mV that the servo covers.

Sensitivity
-----------

The sensitivity is an estimate from the model, made by `make ber` outside
CI (run of commit 589cc54, `BER_JOBS=5 make ber`, 15,146 CPU seconds, 63
minutes). Frames of the frame bench (preamble 111111110 and the word
0x7F16, 25 bits) are sent at each amplitude, 1,000 an amplitude at each
rate, in batches of 100 with the seeds 4001 to 4010 at 4 kbit/s and 2001 to
2010 at 2 kbit/s, and decoded by the project's half-bit checker. A frame
counts as an error when any of its 50 half-bits is wrong. The model's
parameters come from the model bench at the same corner, on the drawn
blocks' extractions with the damping resistor in stage1. Its noise is the
transistor chain's .noise at out2, referred to amp1's input through the
chain's gain from INP and synthesised from the fixed seeds at 1 us points
up to 500 kHz, with the coil resistor's own noise at the EMF. Before the
sweep the synthesised noise gave 89.7 mV rms at out2 against 86.2 mV from
.noise at tt, and 104.8 against 100.9 mV at ff_hot, within the 10% that
the sweep requires. ff_hot is swept as the worst corner, because its out2
noise against its gain is the largest of the five (4.04 uV at the EMF,
against 3.43 uV at tt, 3.65 uV at ss_hot, 3.12 uV at ff_cold and 2.83 uV
at ss_cold).

.. list-table::
   :header-rows: 1

   * - EMF (uV)
     - frame errors, tt, 4 kbit/s
     - tt, 2 kbit/s
     - ff_hot, 4 kbit/s
     - ff_hot, 2 kbit/s
   * - 7
     - 508
     - 525
     - 782
     - 777
   * - 9
     - 128
     - 138
     - 357
     - 340
   * - 11
     - 19
     - 27
     - 104
     - 106
   * - 13
     - 1
     - 3
     - 15
     - 24
   * - 16
     - 0
     - 0
     - 0
     - 2
   * - 20
     - 0
     - 0
     - 0
     - 0
   * - 25
     - 0
     - 0
     - 0
     - 0

Each figure is out of 1,000 frames; every failed frame is counted, none is
left out. A frame error rate of 1e-3 is reached at 13 uV at tt and
4 kbit/s (one error in 1,000), between 13 and 16 uV at tt and 2 kbit/s and
at ff_hot and 4 kbit/s, and between 16 and 20 uV at ff_hot and 2 kbit/s.
The amplitudes in between were not run, so the points are bounded rather
than interpolated. The 20 uV of the specification gave no frame error in
1,000 at either corner and rate. The same seeds serve every amplitude, so
the points of one curve are not independent. The sweep before the damping
resistor and before the blocks were drawn gave the same bounds (2, 4, 14
and 24 errors at 13 uV, against 1, 3, 15 and 24 now), so the damping costs
no sensitivity within the sweep's statistics; the margin at ff_hot and
2 kbit/s stays thin, and is to come from a decoder that votes over each
half-bit.

Layout and pin placement
------------------------

The analog macro tilvox_analog is drawn in Magic (layout/tilvox_analog.tcl,
`make layout`) from the GDS of its five blocks and measures 1139.5 x
489.6 um, 0.558 mm2. Stage1 sits at the lower left with the servo to its
right, so that sum1 stays short; the bias, stage2 and the slicer form the
upper row. Blocks are wired in the channels between them, horizontally on
metal3 and vertically on metal4. A VSS ring (outside) and a VDD ring
(inside), each 4 um wide, run around the macro on metal4 and metal5, and
metal5 straps tie every block's rails to them. The LEF (CLASS BLOCK) is
written by Magic into build/lef/tilvox_analog.lef with the GDS.

.. list-table::
   :header-rows: 1

   * - pin
     - edge
     - layer
     - centre (um, in the LEF's coordinates)
   * - INP
     - left
     - metal3
     - 0, 51.9
   * - VREFS
     - left
     - metal3
     - 0, 56.4
   * - VREF
     - left
     - metal3
     - 0, 280.4
   * - IBIAS
     - left
     - metal3
     - 0, 343.0
   * - D5 to D0
     - bottom
     - metal4
     - 309.9, 314.1, 320.1, 326.1, 332.1 and 338.1, 0
   * - HOLD, FAST
     - bottom
     - metal4
     - 437.0 and 440.5, 0
   * - DOUT
     - bottom
     - metal4
     - 1115.5, 0
   * - VSS
     - bottom, the outer ring
     - metal5
     - the whole bottom edge, 4 um deep
   * - VDD
     - top, from the inner ring
     - metal4
     - 569.8, 489.6 (10 um wide)

INP and VREFS enter side by side with a VSS shield above and below them on
metal3. The logic pins leave at the bottom, at least 250 um from INP, and
out2 and DOUT run in the upper and right channels, away from INP and sum1.
VREFS carries no current but the input's, 0.87 Ohm of top-level metal from
its pin to stage1; VREF is drawn 3 um wide, 10.5 Ohm from its pin to
stage2's Rg2 and 3.8 and 21.0 Ohm further to the slicer and the servo, as
the drawing script adds up its widths and lengths (extraction is
capacitance only). No wire is shared between VREFS and VREF inside the
macro.

The coupling capacitances read from the macro's flat extraction are at most
0.31 fF from any of out2, DOUT, D5 to D0, HOLD and FAST to INP or sum1
(D1 to sum1), against a budget of 1 fF; none of them reaches INP at all.
CLK does not enter the analog macro. The figures are those of the coupling
bench of signoff/tilvox_analog.toml (scripts/coupling.tcl) in the CI run of
commit f0467c1.

.. list-table::
   :header-rows: 1

   * - block
     - size (um)
     - area (um2)
   * - tilvox_stage1
     - 374.0 x 138.4
     - 51,775
   * - tilvox_stage2
     - 313.0 x 154.8
     - 48,465
   * - tilvox_servo
     - 661.5 x 238.5
     - 157,728
   * - tilvox_slicer
     - 195.9 x 53.2
     - 10,419
   * - tilvox_bias
     - 85.6 x 54.1
     - 4,634
   * - tilvox_analog
     - 1139.5 x 489.6
     - 557,876

.. image:: analog_layout.png

The picture is drawn by scripts/layout_png.py (`make picture`) from the
built GDS, in the kit's KLayout layer colours. Each block passes DRC in
Magic and KLayout and LVS in its configuration, and the whole macro passes
both again, with its LEF, in signoff/tilvox_analog.toml.

Plots
-----

The plots are drawn by scripts/plots.tcl with gnuplot (`make plots`) from
the run folders of the clean-clone CI run of commit f0467c1 and from the
table of make ber; the supply-rejection plot stands in its own section.

.. image:: plot_response.png

The EMF-to-out2 response at tt, ss_hot and ff_cold, to 1 MHz, with every
drawn block extracted. The coil resonates at 106.8 kHz, and with the
damping resistor across INP and VREFS the response peaks 6.85 dB above the
4 kHz gain at tt, 4.80 dB at ss_hot and 8.56 dB at ff_cold (ac bench). At
ff_cold the gain stays within 3 dB up to the resonance, so the upper edge
reads past it.

.. image:: plot_noise.png

Noise referred to the EMF. Above the coil's resonance the coil divides the
EMF, so the referred noise rises as the square of frequency.

.. image:: plot_frame.png

One 20 uV frame at 4 kbit/s at tt: the EMF, out2 and DOUT.

.. image:: plot_ber.png

Frame errors against EMF amplitude from the model, an estimate.
