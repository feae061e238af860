TILVOX crossing runs
====================

The five corners of the sign-off configuration pair slow transistors with
high resistors and capacitors at 1.71 V and fast ones with low resistors and
capacitors at 1.89 V. The crossings below take the other combinations that
the specification's ranges allow. Each block's short bench and the chain's ac
and loop benches were run once at each of them with ``make crossings``,
outside CI. Every figure below comes from that run, except the servo's,
which were run again after the servo changed (section Servo). The block
benches simulate their block's schematic, and the chain's benches simulate the
extracted first stage with the rest of the chain as schematic.

.. list-table:: Crossings
   :header-rows: 1

   * - name
     - transistors
     - res and cap
     - supply
     - temperature
   * - ss_cold
     - ss
     - high
     - 1.71 V
     - -40 C
   * - ff_hot_low
     - ff
     - low
     - 1.71 V
     - 85 C
   * - ss_rclow_cold, ss_rclow_hot
     - ss
     - low
     - 1.71 V
     - -40 and 85 C
   * - ff_rchigh_cold, ff_rchigh_hot
     - ff
     - high
     - 1.89 V
     - -40 and 85 C

ss_cold is also a corner of CI, so the chain's benches were not run there
again. No block stopped working and no row was missed at any crossing, so no
row was added and nothing was mended.

Servo
-----

Benches benches/blocks/servo_loop.sp (f_L in normal and fast mode,
acquisition of +-0.8 mV, step overshoot in the normal mode) and
benches/blocks/servo_hold.sp (range of gm2 at the rails, leakage into the C
node). The servo's two benches were run again at every crossing on the
servo of commit f0467c1, whose main pair is held at VREF while FAST is high
and whose fast core has nine tail units; the figures below come from that
run, and the other sections from the earlier one.

.. list-table::
   :header-rows: 1

   * - crossing
     - f_L (Hz)
     - f_L fast (Hz)
     - acquisition +/- (ms)
     - overshoot (%)
     - gm2 range (nA)
     - C node leakage (pA)
   * - ss_cold
     - 178.5
     - 1435
     - 4.53 / 4.31
     - 0.000
     - -421 / +402
     - 0.03
   * - ff_hot_low
     - 144.2
     - 1143
     - 5.18 / 5.04
     - 0.000
     - -422 / +419
     - 3.7
   * - ss_rclow_cold
     - 218.3
     - 1752
     - 4.03 / 4.18
     - 0.000
     - -483 / +488
     - 0.03
   * - ss_rclow_hot
     - 147.6
     - 1171
     - 4.94 / 4.79
     - 0.000
     - -445 / +443
     - 3.7
   * - ff_rchigh_cold
     - 185.4
     - 1493
     - 4.56 / 4.30
     - 0.000
     - -391 / +380
     - 0.06
   * - ff_rchigh_hot
     - 123.4
     - 981
     - 5.30 / 4.93
     - 0.000
     - -353 / +342
     - 3.7

f_L stays inside the planned 110 to 250 Hz. The range is lowest at
ff_rchigh_hot, where gm2's degeneration resistors are high; Rg1 is high there
too, so the range referred to the input moves less than the current does.

Slicer
------

Bench benches/blocks/slicer_tran.sp. The slicer holds no kit resistor or
capacitor, so ss_rclow_cold repeats ss_cold exactly.

.. list-table::
   :header-rows: 1

   * - crossing
     - hysteresis (mV)
     - centre (mV)
     - delay rise / fall (us)
   * - ss_cold
     - 32.0
     - -0.02
     - 1.36 / 1.43
   * - ff_hot_low
     - 38.0
     - -0.04
     - 1.38 / 1.37
   * - ss_rclow_cold
     - 32.0
     - -0.02
     - 1.36 / 1.43
   * - ss_rclow_hot
     - 44.3
     - -0.04
     - 1.43 / 1.52
   * - ff_rchigh_cold
     - 31.5
     - -0.02
     - 1.20 / 1.31
   * - ff_rchigh_hot
     - 37.8
     - -0.04
     - 1.37 / 1.37

Hysteresis stays inside 20 to 60 mV and the delay under 5 us.

Trim DAC
--------

Bench benches/blocks/trimdac_dc.sp, every code with OUT held at VREF.

.. list-table::
   :header-rows: 1

   * - crossing
     - LSB (nA)
     - worst DNL (LSB)
     - smallest step (LSB)
     - code 32 (nA)
     - supply (uA)
   * - ss_cold
     - 74.96
     - 0.062
     - 0.94
     - 0.003
     - 4.73
   * - ff_hot_low
     - 75.10
     - 0.023
     - 1.00
     - -0.015
     - 4.84
   * - ss_rclow_cold
     - 75.01
     - 0.019
     - 0.98
     - 0.003
     - 4.73
   * - ss_rclow_hot
     - 75.02
     - 0.002
     - 1.00
     - -0.004
     - 4.73
   * - ff_rchigh_cold
     - 75.08
     - 0.012
     - 1.00
     - 0.004
     - 4.73
   * - ff_rchigh_hot
     - 75.12
     - 0.020
     - 1.00
     - -0.015
     - 4.89

Bias
----

Bench benches/blocks/bias_dc.sp: every output pin held from 0.4 to 1.4 V,
the current sunk by the five outputs over the whole sweep.

.. list-table::
   :header-rows: 1

   * - crossing
     - lowest (uA)
     - highest (uA)
     - spread (%)
     - IBIAS pin (V)
   * - ss_cold
     - 1.001
     - 1.013
     - 1.20
     - 0.933
   * - ff_hot_low
     - 1.004
     - 1.015
     - 1.18
     - 0.790
   * - ss_rclow_cold
     - 1.002
     - 1.015
     - 1.38
     - 0.867
   * - ss_rclow_hot
     - 1.003
     - 1.015
     - 1.21
     - 0.807
   * - ff_rchigh_cold
     - 1.003
     - 1.015
     - 1.17
     - 0.921
   * - ff_rchigh_hot
     - 1.002
     - 1.015
     - 1.27
     - 0.866

Chain
-----

Benches ac and loop of signoff/tilvox.toml at the crossings of
benches/crossings/crossings.toml, with the extracted first stage.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain at 4 kHz (dB)
     - upper edge (kHz)
     - lower edge (Hz)
     - peak above the band (dB at kHz)
     - pm_amp1 / pm_amp2 (deg)
   * - ff_hot_low
     - 87.99
     - 42.2
     - 128.6
     - 22.2 at 107.2
     - 89.7 / 89.0
   * - ss_rclow_cold
     - 88.15
     - 123.3
     - 194.9
     - 25.4 at 107.2
     - 89.1 / 88.7
   * - ss_rclow_hot
     - 88.00
     - 43.1
     - 131.5
     - 22.4 at 107.2
     - 89.6 / 88.8
   * - ff_rchigh_cold
     - 88.11
     - 43.6
     - 167.9
     - 22.5 at 107.2
     - 89.2 / 88.8
   * - ff_rchigh_hot
     - 87.94
     - 31.0
     - 110.6
     - 19.2 at 107.2
     - 89.6 / 89.0

At ss_rclow_cold the response stays within 3 dB of its 4 kHz value up to the
coil's resonance, so the upper edge reads past it, as at ff_cold in CI. The
resonance sits at 107.2 kHz everywhere because the coil is an ideal part of
the bench.
