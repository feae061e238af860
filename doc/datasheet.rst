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

The table is generated from the clean-clone CI run of commit b3b535e
(`HOME=$(mktemp -d) bash .ci/run`, both configurations SIGNOFF PASS). Min
and max are taken over the five corners, or over the 30 fixed-seed
mismatch samples at tt for the rows that state samples; typ is the tt
corner. "stage1 extracted" means the extracted layout of stage1 with the
other blocks as schematics, "model" the Verilog-A chain, "RTL" the trim
logic in Icarus and "routed logic" the trim logic after the OpenROAD flow.
A limit of at least 200 and at most 200 half-bits means every half-bit of
the frames was decoded right.

.. include:: characteristics.rst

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
     - 158.9, 10.67
   * - stage2 gain, amp2 GBW (MHz)
     - 158.8, 8.33
     - 158.6, 6.71
     - 158.8, 10.43
   * - servo gm1 (nS), C (pF), gm2 (uS)
     - 1.03, 51.0, 0.961
     - 0.877, 57.2, 0.835
     - 1.31, 45.1, 1.14
   * - amp1 white noise (nV/rtHz), flicker at 1 Hz (nV/rtHz)
     - 15.6, 678
     - 18.2, 721
     - 12.8, 639
   * - slicer hysteresis (mV), delay (us)
     - 40.8, 1.44
     - 47.8, 0.88
     - 34.4, 1.07
   * - model against transistors: gain at 4 kHz (dB)
     - 88.15 / 88.05
     - 88.06 / 87.96
     - 88.25 / 88.16
   * - model against transistors: lower edge (Hz)
     - 147 / 143
     - 112 / 108
     - 211 / 205

The figures are those of the model bench in the CI run of commit b3b535e,
with the transistor chain's figures from the same bench and corner (stage1
extracted).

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
   * - measured at tt, stage1 extracted
     - 58.4 (VDD and IBIAS, CI run of commit b3b535e)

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
4. out2 settles within 50 mV of VREF 1.6 to 2.1 ms after the release of
   RST_N over the five corners (startup row, CI run of commit b3b535e).

RST_N may be released as early as 0.5 ms after the supply, with neither a
search nor a load: the servo is biased while hold is asserted, and out2
stays within 50 mV of VREF after TRIM_DONE (row servo_quiet_after_done).

Sensitivity
-----------

The sensitivity is an estimate from the model, made by `make ber` outside
CI. Frames of the frame bench (preamble 111111110 and the word 0x7F16, 25
bits) are sent at each amplitude, 1,000 an amplitude at each rate, in
batches of 100 with the seeds 4001 to 4010 at 4 kbit/s and 2001 to 2010 at
2 kbit/s, and decoded by the project's half-bit checker. A frame counts as
an error when any of its 50 half-bits is wrong. The model's parameters come
from the model bench at the same corner. Its noise is the transistor
chain's .noise at out2, referred to amp1's input through the chain's gain
from INP and synthesised from the fixed seeds at 1 us points up to 500 kHz,
with the coil resistor's own noise at the EMF. Before the sweep the
synthesised noise gave 89.6 mV rms at out2 against 89.5 mV from .noise at
tt, and 104.4 against 104.3 mV at ff_hot, within the 10% that the sweep
requires. ff_hot is swept as the worst corner, because its out2 noise
against its gain is the largest of the five (4.15 uV at the EMF, against
3.54 uV at tt).

.. list-table::
   :header-rows: 1

   * - EMF (uV)
     - frame errors, tt, 4 kbit/s
     - tt, 2 kbit/s
     - ff_hot, 4 kbit/s
     - ff_hot, 2 kbit/s
   * - 7
     - 510
     - 535
     - 769
     - 773
   * - 9
     - 125
     - 147
     - 356
     - 357
   * - 11
     - 19
     - 29
     - 94
     - 108
   * - 13
     - 2
     - 4
     - 14
     - 24
   * - 16
     - 0
     - 0
     - 0
     - 3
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

Each figure is out of 1,000 frames. A frame error rate of 1e-3 is reached
between 13 and 16 uV at tt at both rates and at ff_hot at 4 kbit/s, and
between 16 and 20 uV at ff_hot at 2 kbit/s. The amplitudes in between were
not run, so the points are bounded rather than interpolated. The 20 uV of
the specification gave no frame error in 1,000 at either corner and rate.
The same seeds serve every amplitude, so the points of one curve are not
independent. The sweep took 6,661 CPU seconds of ngspice runs (56 min 41 s
on two runs at a time).

Layout and pin placement
------------------------

The analog macro tilvox_analog is drawn in Magic (layout/tilvox_analog.tcl,
`make layout`) from the GDS of its five blocks and measures 1122.9 x
489.6 um, 0.550 mm2. Stage1 sits at the lower left with the servo to its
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
     - 1098.9, 0
   * - VSS
     - bottom, the outer ring
     - metal5
     - the whole bottom edge, 4 um deep
   * - VDD
     - top, from the inner ring
     - metal4
     - 561.5, 489.6 (10 um wide)

INP and VREFS enter side by side with a VSS shield above and below them on
metal3. The logic pins leave at the bottom, at least 250 um from INP, and
out2 and DOUT run in the upper and right channels, away from INP and sum1.
VREFS carries no current but the input's, 0.87 Ohm of top-level metal from
its pin to stage1; VREF is drawn 3 um wide, 10.5 Ohm from its pin to
stage2's Rg2 and 3.8 and 20.6 Ohm further to the slicer and the servo, as
the drawing script adds up its widths and lengths (extraction is
capacitance only). No wire is shared between VREFS and VREF inside the
macro.

The coupling capacitances read from the macro's flat extraction are at most
0.31 fF from any of out2, DOUT, D5 to D0, HOLD and FAST to INP or sum1
(D1 to sum1), against a budget of 1 fF; none of them reaches INP at all.
CLK does not enter the analog macro. The figures are those of the coupling
bench of signoff/tilvox_analog.toml (scripts/coupling.tcl).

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
     - 644.9 x 238.5
     - 153,770
   * - tilvox_slicer
     - 195.9 x 53.2
     - 10,419
   * - tilvox_bias
     - 85.6 x 54.1
     - 4,634
   * - tilvox_analog
     - 1122.9 x 489.6
     - 549,758

.. image:: analog_layout.png

The picture is drawn by scripts/layout_png.py (`make picture`) from the
built GDS, in the kit's KLayout layer colours. Each block passes DRC in
Magic and KLayout and LVS in its configuration, and the whole macro passes
both again, with its LEF, in signoff/tilvox_analog.toml.

Plots
-----

The plots are drawn by scripts/plots.tcl with gnuplot (`make plots`) from
the run folders of the CI run named above and from the table of make ber.

.. image:: plot_response.png

The EMF-to-out2 response at tt, ss_hot and ff_cold, to 1 MHz. The coil
resonates at 107.2 kHz and peaks 22.4 dB above the 4 kHz gain at tt,
19.2 dB at ss_hot and 25.4 dB at ff_cold (ac bench, stage1 extracted). At
ff_cold the gain stays within 3 dB up to the resonance, so the upper edge
reads past it.

.. image:: plot_noise.png

Noise referred to the EMF. Above the coil's resonance the coil divides the
EMF, so the referred noise rises as the square of frequency.

.. image:: plot_frame.png

One 20 uV frame at 4 kbit/s at tt: the EMF, out2 and DOUT.

.. image:: plot_ber.png

Frame errors against EMF amplitude from the model, an estimate.
