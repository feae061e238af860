TILVOX design notes
===================

Each entry is a try that did not work while the circuit was built and drawn,
with its cause and the fix now in the design. Figures are from schematic
simulations of the block benches in benches/blocks unless a bench of a
sign-off configuration or the extracted first stage is named.

Amplifiers
----------

- A regular-Vt PMOS in the class-AB stack needs 1.0 to 1.2 V of gate drive at
  ss_cold, so two stacked diodes did not fit in 1.71 V. The output PMOS and
  both class-AB control devices are LVT.
- The first bottom mirror of the summing stage (W 3, L 12 um) needed 0.55 V
  and had 0.17 V, so it sat in triode and lifted the mirror node to 1.2 V. It
  is now W/L = 1 in moderate inversion, with a higher NMOS cascode bias.
- The first cut of amp1 gave 41.6 nV/rtHz at 4 kHz, dominated by flicker in
  the regular-NMOS mirror and the top PMOS sources. Resistor degeneration of
  both, larger pairs and 9 uA tails brought the stage to 19.2 nV/rtHz at tt.
- In amp2 at ff_hot the PMOS cascode entered triode and the stage lost
  0.13 dB. Wider cascodes and a bias diode that leaves less voltage across
  the top source fixed it.
- Miller caps of 31 x 31 um gave 7.0 MHz at tt and 5.5 MHz at ss_hot, under
  the 6 MHz needed there. 29.5 um caps with the higher input gm give 8.6 and
  6.85 MHz.
- amp1's IB pin sat at 0.439 V at ss_cold, close to the bias mirror's limit.
  A wider PMOS bias unit (5 to 8 um) raised it to 0.46 V.
- Both amplifiers are compensated for a noise gain of 159 and oscillate as
  unity followers, so a common-mode sweep built from followers gave wrong
  pair currents. The sweep now uses gain-159 stages.
- Recovery after a rail was first read as 5 mV settling, which is set by the
  closed-loop time constant. The bench now reports the release from
  saturation (3.8 us at most) and the VREF crossing (12.2 us at ss_hot)
  apart. Both leave the trim search its full 100 us a decision.

Slicer
------

- Its IB pin sat at 0.45 V at ss_cold with a narrow bias diode; W/L 4 raised
  it to 0.52 V.
- With INP at VDD the pair in triode showed 261 fF at ss_cold. A pair of
  20 x 1.2 um instead of 24 x 1.5 um gives 177 fF, for a centre sigma of
  1.05 mV instead of 0.88 mV.
- A power-up bench read the output 100 us after the ramp, before VREF had
  settled through 1 kOhm and 100 nF, and saw OUT near mid-rail. The output is
  correct once INN is above about 0.4 V; the bench now reads after 1 ms.

Trim DAC
--------

- Series LVT switches leaked 111 nA at code 32 at ff_hot. An off bit is now
  dumped to VSS, which keeps its output switch reverse biased (0.01 nA).
- Bits drawn as one instance with nf = 2^k scaled badly at corners (DNL up to
  1.4 LSB) because the kit's Vt shift depends on the drawn width. Bits are
  repeated single-finger units, and the reference is made of the same units,
  which also took the LSB drift from +-8% to +-0.3%.
- An undegenerated NMOS sink was flicker-limited at 1.21 pA/rtHz; about
  100 kOhm of degeneration brought it to 0.85 pA/rtHz. With a regular-Vt
  NMOS the diode node rose to 1.13 V at ss_hot and pushed the PMOS replica
  out of saturation, so the sink is LVT.
- PMOS switches of 0.84/0.5 um could not carry 1.2 uA with only VREF of gate
  drive at ss_cold. They are widened in proportion to the bit weight.
- A series NMOS sink switch lost up to 0.2 V to body effect. The sink is
  switched at its gate instead.
- With trapezoidal integration the DAC's transient showed a false 1.6 uA
  drift for 50 us after the MSB carry. Gear integration removes it.
- An L of 40 um or a finger under 0.42 um finds no model bin; long devices
  are stacks of L = 20 um.

Servo
-----

- f_L reached 262 Hz at ff_cold. The PMOS top sources sat at 50 mV at
  ss_cold because an L = 20 um bias diode and an L = 2 um cascode have
  different Vt, and mirrors of nf = 16 against nf = 1 shifted about 5% with
  process. Bias diodes now share the length of what they bias, with a
  density ratio of about 80, and every ratio is made of repeated instances.
- Leaving the FAST window put 60 to 195 mV on out2, because scaling the main
  core's current recharged its mirror gate into the C node. A compensation
  capacitor cancelled the charge but not its timing (-80 mV). FAST now
  switches a separate core in and out with its cascodes cut, so the main
  core keeps its current; the exit is 7 to 16 mV.
- The FAST core, when off, leaked 25 to 36 pA into the C node at 85 C, an
  out2 offset of 35 to 45 mV. Narrow cascodes on the C node and a FAST
  mirror gate pulled low bring ff_hot to 10.3 pA.
- The first leakage test read gmin (about 1 pA a junction) and the channel
  current of a forced mirror. The leakage operating points now run with a
  gmin of 1e-14 and the main core's sources tied to the C node; that gmin
  everywhere broke convergence at the cold corners.
- gm2 gave only +383 nA at ss_cold. 16 degeneration units instead of 17, with
  the gm1 bias at 19 units to hold f_L, give +398 nA there.
- Overlapping sections of the schematic put pins of different devices on one
  point, which shorted nets, and xschem exited with status 10. Sections are
  now placed apart.

- With RST_N released 0.5 ms after the supply and neither a search nor a
  load, the servo bench at tt sees out2 jump by 181 mV about 0.9 ms after
  TRIM_DONE, so the acquisition is not over when TRIM_DONE says it is. The
  main gm1 core comes alive only 6 to 9 ms after power-up: ptop, the gate of
  the 1000 um2 fold sources MP7 to MP9 (about 25 pF), is charged by a single
  nanoamp unit, and until it settles the fold sources cannot feed the input
  pair, so the mirror node of the core sits at VSS. After a search, hold
  lasts long enough for the core to wake inside the acquisition window (it
  wakes 6.5 ms after power-up in the frame bench). Not mended yet, and kept
  as row servo_quiet_after_done on the pending list: tying ptop to VREF while
  hold is asserted would push microamps of fold current through the hold
  switch and move the C node, so the start-up aid needs its own design.
- The start-up aid is two nref units (31 nA) that pull ptop down through a
  switch gated by HOLD (MN40, MN41A, MN41B). Hold is asserted from power-up
  until RST_N is released, and 31 nA takes the 25 pF of ptop down by 0.5 V in
  0.4 ms, so the core is awake and balanced when hold falls. The fold
  sources then carry up to 40 times their current until ptop has risen back
  (about 2.5 ms by a hand estimate, not simulated on its own), but they do
  so on both sides alike, so the C node sees no step. The current in hold returns through the cascodes and the C node's
  mirror, and only its mismatch reaches the hold switch. With RST_N released
  at 0.5 ms and neither search nor load, out2 after TRIM_DONE now reads 5.0,
  2.7, 10.0, 3.3 and 13.7 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot
  against 182 to 223 mV before (servo bench, stage1 extracted). The startup
  bench settles in 1.60 to 2.10 ms, where ss_cold took 9.92 ms and ff_cold
  9.27 ms, because the core no longer wakes late after the load either.
- A step with FAST high overshot, which no bench had run: the servo and
  block benches step the EMF after the window. The servo_fast bench (hold
  released with FAST held high, a 10 uV step with a 10 us edge) read 0.286%
  at ff_cold, 0.136% at ss_cold, 0.089% at ff_hot, 0.077% at tt and 0.030%
  at ss_hot on the drawn blocks of commit 55d86ce, against 0.1%. The main
  core's mirror MN14, MN15 (200 um2 against offset) has its pole below the
  FAST loop's crossover (1.6 kHz at ff_cold), so the main core's share of
  gm1 comes in late and drives out2 past its final value about 0.45 ms after
  the step. The normal loop crosses over eight times lower and shows none.
  Three repairs were tried on a step deck around the block bench's chain
  stand-in, outside CI, where the fault read 0.16% at ff_cold. The mirror at
  half its area gave 0.000% but raised the out2 offset sigma of servo_offset
  from 6.2 to 7.2 mV. Sixteen fast tail units instead of eight raised the
  crossover and gave 0.35%. Switching the main pair's input from att to VREF
  while FAST is high (MN47, MN48) takes the main core out of the FAST loop,
  gave 0.000% at every corner and leaves the normal mode as it was, but
  acquisition of 0.8 mV at ss_hot then took 6.23 ms of the 6.4 ms window
  (5.45 ms before). A ninth fast tail unit (MN18I, and MN22 nine units)
  brings it back to 5.59 ms. The servo now has the switches and nine fast
  units. In the clean-clone CI run of commit f0467c1 servo_fast reads 0.001
  to 0.004% at the five corners on the drawn blocks, and
  servo_quiet_after_done rose from at most 5.7 to at most 10.6 mV (ff_hot).
  In the block bench at ss_hot out2 ends the FAST window 14 mV from VREF
  against 10 mV before, since the fast core alone now sets it, and the
  normal loop takes the difference back after the window. The fast core's
  extra finger widens the servo by 16.6 um.

Bias
----

- Two xschem labels placed on one point do not join their nets: the first
  reference diode was open, and xschem exited with status 10 after writing
  the netlist anyway. The gate now carries the IBIAS label itself, and the
  Makefile deletes a netlist whenever xschem fails.
- The first mirrors (W 1.5, L 8 um, undegenerated) gave 2.3 pA/rtHz of
  current noise at 4 kHz, which the DAC scales by abs(code - 32) x 75 nA / 1 uA
  to 5.4 pA/rtHz at codes 0 and 63, about 11 nV/rtHz at the input. Mirrors of
  8/8 um with 200 kOhm of res_high_po degeneration give 0.49 pA/rtHz and hold
  1 uA within 1.5% for pins from 0.4 to 1.4 V at tt, ss_cold and ff_hot.

Crossings
---------

The crossing runs of every block and of the chain, with their figures, are
in the TILVOX crossing runs note. No block stopped working and no row was
missed there.

Layout of stage1
----------------

- In amp1, OUT's metal3 in a 3 um gap between the two Miller capacitors lay
  1.1 um from their bottom plates, which broke capm.2b_a in KLayout and
  capm.11 in Magic. The gap is now 4 um, which leaves 1.6 um.
- The feedback array's guard ring with contacts on its whole length put mcon
  and metal1 too close at the ring's corners (ct.2, m1.1). The ring's contact
  rows now cover 90% of each side.
- In the DAC, units on a 0.72 um row pitch left a 0.04 um gap between the
  gates of neighbouring rows (poly.2). The gates of a column are now one poly
  sheet.
- The DAC's spare slot (158 units in 79 two-unit slots, on a grid that needs
  an even count) had its gate on IB and its other nodes on VDD, so LVS did not
  drop it. The whole slot is now tied to IB and dropped as a shorted dummy.
- Units in the middle rows of the DAC lay more than 15 um from an n-tap
  (LU.3 in Magic). An n-tap bar now crosses the array between rows 19 and 20.
- Long resistors drawn as units in series add a pair of contact heads a
  unit, so RB1, RB2, RB3, R9 and R10 extract 1 to 2.5% above the schematic's
  single devices. Matched pairs have equal unit counts. On the extracted
  first stage the ac bench at tt reads an upper edge of 42.9 kHz, against
  44.7 kHz on the schematic, with the gain at 4 kHz unchanged at 88.05 dB.

Layout of the macro
-------------------

- With amp2's middle band 98 um tall, LVS reported the ports VSS and INP
  shorted through the substrate. The cause was not isolated further than the
  band's height: 101 um was the first to pass, and 102 um is drawn.
- The bias block's resistor array had metal1 over only the middle 90% of its
  guard ring's lower side, copied from the feedback array's rule. The last
  chain ends one unit from the corner, so its VSS strap landed on bare local
  interconnect and one resistor end stayed open in LVS. That side now has
  metal1 over its whole length.
- Splitting a device into fingers moves its operating point: the kit's
  models give a W 8, nf 2 device about 7 mV more on a 1 uA diode than two
  W 4, nf 1 devices. On the extracted slicer the supply current fell from
  1.60 to 1.50 uA with the output high, entirely from the split, and the
  wiring added 0.12 to 0.18 us of delay (slicer_tran at tt). The bias
  block's 200 um resistors drawn as nine 22.22 um units extract 207.6 kOhm
  with their heads, equal in all six branches, so the mirror ratio holds.
- With FAST low the servo's fast core was held only by off devices, and at
  ff_hot fold1f to mir2f settled between 0 and 82 mV. Five clamps gated by
  FAST's complement now hold them at VREF, and the C node's leakage at
  ff_hot with the servo held fell from 10.0 to 3.7 pA (servo_hold, before
  and after the clamps, HOLD high and FAST low).
- The servo's hold bench forced the C node to read the held leakage, but
  with HOLD high the hold switch joins the node to VREF, so the force read
  the switch (47.8 uA). A probe that ties the C node to VREF through a source
  of its own now reads the held leakage.
- In the first top-level drawing every VREF wire was 0.6 um wide, 91 Ohm in
  all as the script adds it up, against Rg2's 2 kOhm (up to 4.5%, about
  0.4 dB of chain gain), which extraction with capacitance only would never
  show. VREF is drawn 3 um wide, 10.5 Ohm from
  its pin to stage2 as the drawing script adds it up.
- The first top-level straps tapped the block rails every 20 um and landed a
  via3 on the bias block's MIM capacitor under its VSS rail (capm.4,
  capm.5, via3.1_b). Full-width rails are now carried 1.5 um out of their
  block and tapped there.
- The first macro put its VDD pin on the outer ring, which is VSS, and LVS
  reported VDD and VSS shorted. VDD now reaches the top edge on metal4 from
  the inner ring, under the outer one.
- Stage1's own metal5 (VREFS down its left edge and the feedback array's
  VSS strap) crosses the height of amp1's VDD rail, so a strap along that
  rail would short it. Stage1 is fed on the trim DAC's VDD rail, which ends
  on stage1's right edge.
- With tilvox_analog listed as a cell of signoff/tilvox.toml, the chain
  benches no longer held stage1 as far as signoff could tell, and chain_gain
  and input_noise, which are about tilvox_stage1, were not measured. The
  decks of that configuration include the macro's schematic again, with the
  top-level wire loads from the macro's extraction; signoff/tilvox_analog.toml
  runs the same ac bench (benches/ac_macro.sp) on the macro's flat
  extraction.
- amp2's output nfet MON was entered as W 4, nf 4, L 1. The kit's model
  bin for that size fails its own parameter check at tt (Dsub of -1.61), so
  a chain deck with stage2's schematic stopped before its first point; the
  drawn stage2 (four W 1 devices) simulated, which hid it. The schematic now
  gives MON as W 4, nf 1, which simulates and still matches the four drawn
  fingers in LVS.
- On the drawn servo, out2 leaves the 50 mV band for 9 to 12 us, by up to
  0.22 V, when the acquisition window ends and TRIM_DONE rises (startup
  bench, CI run of commit 03486b3, every corner); the startup row then reads
  7.26 ms, the time of that excursion, where out2 had entered the band 3.1
  to 3.8 ms after RST_N. Runs of the startup bench at tt outside CI, each on
  a copy of the extracted netlist, found the cause: with the servo's
  schematic, or with every capacitor of its extraction removed, there was no
  excursion (out2 within 48 mV from 3.26 ms after RST_N); with the
  capacitors on FAST alone removed it stayed (0.26 V), and so it did with
  every capacitor on the servo's output removed (0.21 V). The complement of
  FAST, which since the fast-core clamps runs along the whole inner NMOS
  row, lies 23.4 fF from drain2a, the gate of gm2's output mirror; when FAST
  falls it rises by 1.8 V, and the mirror passes the kick to the first
  summing node. With that one capacitor removed the excursion fell from
  0.19 to 0.05 V. Keeping the channel tracks beside gm2's output mirrors
  free took that capacitance to 11.2 fF and the excursion to 0.10 V at the
  cost of 7.2 um of height, and two free tracks to 7.4 fF at 28.8 um; the
  rest lies outside the channels. Neither was adopted, and the excursion is
  not mended: a local driver of the clamps' gate line near the fast core, or
  a shield over drain2a, is the next step. The datasheet tells the
  integrator to ignore DOUT until 0.1 ms after TRIM_DONE rises, and the
  pending list carries it.
- signoff refuses a schematic with ideal elements for LVS, so the wire
  estimates left cells/tilvox_analog.spice. They are bench files
  (benches/chain_wires.spice, benches/macro_wires.spice) on the macro's
  internal nets.

Simulation time
---------------

All times are CPU seconds of one ngspice run on this machine, with other
runs sharing the cores, so they compare only within one entry.

- The whole frame bench at tt on the extracted first stage took 935 s with
  the default solver and 585 s with KLU, with the same chain delays (6.70,
  6.25, 7.02 and 6.80 us), the same smallest half-bit margins (62.02,
  123.65, 62.20 and 124.32 us) and all 200 half-bits right in both. The
  schematic took 383 s with the default solver. The extraction holds 745
  devices against the schematic's 386: every finger of a multi-finger
  device, 114 shorted dummies and the resistor units. Over the first 19.3 ms
  of the frame run, dropping the dummies from a copy of the extracted
  netlist took 227 s to 187 s, and merging parallel fingers as well took it
  to 158 s. This was not adopted then: the benches simulated signoff's
  extraction as it is.
- With all five blocks drawn and simulated on signoff's extraction, the
  frame bench at tt took 757 s of one core on an idle machine, against 7 to
  9 minutes with stage1 alone drawn, and under full load a frame run took 45
  to 53 minutes, too long for CI on two cores. Over the first 3 ms of the
  frame run (power-up and search) the extraction as it is took 67 s of
  transient for 6469 points and 6071 equations, two thirds of it in device
  evaluation; with the servo's schematic in its place 58 s. The chain holds
  818 transistor fingers, each a BSIM4 instance with its own internal
  drain and source nodes. Merging the parallel fingers into 217 devices with
  m and mult (layout/extract.tcl and scripts/merge_fingers.tcl, make pex)
  took the same 3 ms to 21.5 s for 6485 points and 3066 equations. The
  whole frame bench at tt then took 253 s against 757 s, with the same
  figures (all 200 half-bits right, chain delays 7.56, 7.06, 7.72 and
  7.47 us against 7.56, 7.05, 7.72 and 7.47 us, smallest margins 61.20 and
  59.82 us against 61.21 and 59.82 us), and the ac bench at tt 47 s against
  88 s with every figure equal to the printed digits (88.001 dB, 35.238 kHz,
  134.45 Hz, peak 6.85 dB, 72.59 and 58.94 dB of supply rejection). mult
  carries the finger count into the kit's mismatch term, so one merged
  device draws the spread of all its fingers together; the 30 trim samples
  are therefore other draws than on the unmerged netlist (residual offset
  1.8 to 141.2 uV at tt, 27 min of CPU for the 30). signoff's pex check
  compares this netlist with the schematic and with its own extraction's
  capacitance, and the chain configurations name it as each block's
  extraction.
- Over the first 19.3 ms of the frame run at tt on the schematic (search,
  acquisition and the 20 uV frame at 4 kbit/s): the default solver took
  136 s and 31174 points, KLU 107 s and 31138 points, with the same chain
  delay (6.58 us), the same smallest half-bit margin (62.03 us) and all 50
  half-bits right. Gear integration took 230 s and 42061 points, a trtol of
  14 left the points unchanged, a 5 us step limit removed 6% of them, and an
  xmu of 0.4 removed 20% but damps the coil's ring numerically. Only KLU is
  used, in the frame, servo and startup benches; it made the trim search on
  operating points slower (87 s against 51 s), and it breaks .noise.
- The trim bench first read the residual from DOUT on slow EMF ramps in a
  transient with the logic: 3375 s for 30 samples on the schematic. Steeper
  ramps and a shorter sequence took 1960 s with the same residuals (4.4 to
  141.9 uV against 4.9 to 142.1 uV, sigma 42.6 against 42.7 uV). The search
  of each sample is now decided on operating points, and the drift run is
  part of the same bench: 1451 s for 30 samples on the extracted first stage.
- The servo bench now starts the acquisition from RST_N instead of a search
  and steps the EMF at 13 ms: 107 s against 150 s on the extraction, with no
  overshoot in either. The servo and startup benches allow steps of up to
  5 us, which they take only after CLK stops: the startup bench went from
  159 s to 137 s with the same settling time (2.223 ms).

Benches
-------

- A comparison written with ``>`` in an ngspice control line is taken as
  output redirection: the frame bench wrote a file named vdd_value and read a
  trim code of 27.9. Comparisons use ``gt``.
- The offset search read an empty value after each operating point, because
  a vector made before an analysis is not seen from the next plot. Values
  that cross an analysis are kept in shell variables.
- The first servo bench started from an operating point, and its supply PWL
  then re-powered the chain from 0 V, so out2 sat on a rail for 3 ms. The
  servo bench now runs the whole macro through power-up, search and the
  acquisition window before the step.
- In the CI run of the first circuit the DC trim search of the loop bench at
  ss_cold and one offset estimate of drift sample 11 converged only by
  ngspice's transient fallback, at points with the servo held and out2 near
  a rail, where only the sign of out2 is used. The operating points of the AC, noise and loop
  analyses themselves converged by gmin stepping. This is recorded, not
  mended.
- Tian's formula divided by zero for a driver with no output impedance
  (all injected current into the driver). Its numerator and denominator are
  now multiplied by the injected current's share, which removes the pole.

Model
-----

- The first block decks of the model bench gave stage1 and stage2 one VREF
  network. Stage2's signal current through Rf2 and Rg2 moved that VREF by
  about 70 times stage1's input, which mixed amp1's common-mode gain in, and
  stage1's gain read 1.5% low from 300 Hz to 10 kHz. Stage2 and its loads
  now have their own VREF network, and stage1 reads a clean single pole.
  The same coupling is present in the transistor chain, where the model has
  none, and it is most of the 0.08 to 0.11 dB that model_gain reads.
- With gm1 as a plain transconductance, the model's lower edge read 154.6 Hz
  against 143 Hz at tt. The servo's OTA has a pole of its own near 2.1 kHz,
  which the bench now reads from gm1's phase at 1 kHz and the model
  carries, so the model's edge is 3 to 4% above the transistors' at every
  corner.
- A capacitor node with no leak made the model's matrix singular whenever a
  stage limit clipped in the first Newton iteration. The model takes the
  leak that the servo block shows (about 6 pS), and the bench refuses a
  zero leak.
- trnoise cannot be seeded in these runs, so make ber synthesises its noise
  in Tcl from fixed seeds and feeds it to ngspice as PWL files at 1 us
  points.

Trim logic
----------

- The reset test first counted unknown outputs with a negated test, which
  is not true for x, so an unknown output passed. Every check now compares
  with ``!== 1'b1``.
- In Icarus 13, ``$isunknown`` of a concatenation returned 1 with every bit
  known, so both testbenches reduce with ``^`` and compare with x instead.
- In the flow's final checks, ``sta::max_fanout_violation_count`` crashed
  openroad when it was the first check of a session. The checks run
  ``report_check_types`` for slew, capacitance and fanout first, as the
  flow's own report script does.

Continuous integration
----------------------

- A CI run of commit cd375ac failed after 2,227 s, where clean-clone runs on
  8 free cores had passed in 11 to 18 minutes. The frame bench's five runs
  each need 7 to 9 minutes of one core. signoff starts as many runs as the
  process may use cores, and both configurations run side by side, so on a
  machine whose CPU time is capped below its core count every run gets a
  small share. Under a cap of two cores (a cgroup quota of 200 ms each
  100 ms, with 8 cores visible) the five frame runs had used about 7.5
  minutes of CPU each when signoff's default time-out of 30 minutes ended
  them, and the run failed as CI had. The frame bench now has a time-out of
  120 minutes; nothing in the bench or its limits changed. Under the same
  cap the run then passed in 59 minutes, with frame runs of 41 to 50
  minutes and every figure as on 8 free cores.
- With all five blocks drawn and simulated on signoff's extraction, the
  frame runs of a full `make test` took 45 to 53 minutes each on 8 shared
  cores, and the whole CI would not have fitted two cores. With the merged
  extractions (section Simulation time) the clean-clone run of commit
  03486b3 took 17 min 12 s and 119 CPU minutes on 8 cores, and that of
  commit 589cc54 under the two-core cap 68 min 37 s and 136 CPU minutes,
  with frame runs of 40 to 45 minutes; all five configurations ended
  SIGNOFF PASS in both.
