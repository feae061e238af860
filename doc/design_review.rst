TILVOX design review
====================

The plan was reviewed twice before and during the first circuit, the first
circuit once after it landed, and the drawn first stage once before the
rest of the macro was drawn. One fault of the drawn macro was found by a
run. Each row below is a fault shown with a concrete case, the fix now in
the design, and the bench or run that covers it. Where the covering part is
not built yet, it says so, and such parts stand in the pending list.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - With a two-flop synchroniser and two cycles a bit, the search decides
       each bit on DOUT sampled before its own trial. An offset of -0.10 mV
       ends at code 48 with +2.30 mV left, beyond the servo.
     - blocks the residual, the function rows and both 20 uV frame rows
     - Each bit is decided on the third edge after its trial (one cycle for
       the chain and slicer, two for the synchroniser): 22 cycles, 2.2 ms.
     - trim bench (residual_offset, 30 mismatch samples at tt, the search
       decided on operating points); frame bench at every corner, where the
       logic searches through d_cosim. The logic bench with a delayed
       comparator model and the planted two-cycle fault are not built yet.
   * - R2
     - With out2 on a rail the servo corrects only about 20 uV/ms, so a
       stored code 0.3 mV off takes over 20 ms to acquire.
     - risks the start-up row, lengthens the frame bench
     - Every release of hold is followed by 64 CLK cycles in which FAST
       raises gm1 eight times.
     - startup and frame benches at every corner.
   * - R3
     - A +-1.2 mV servo range needs the C node to swing +-0.8 V, more than
       gm1's output allows at ss_cold.
     - risks a row once drift is counted
     - C node swing +-0.45 V, range +-0.8 mV, gm2 near 0.9 uS, C = 50 pF.
     - servo block bench at ss_cold; trim bench (trimmed at 27 C, read at
       both temperature ends and supply limits, 30 samples).
   * - R4
     - The trim search as one command bench runs its 30 samples on one
       worker, about 36 minutes.
     - minor (CI time)
     - The trim bench is a deck with samples = 30, spread over the workers;
       no planted fault aims at the residual row.
     - CI time, recorded in the README.
   * - R5
     - The droop at the end of the longest run was stated as 0.25 V; it is
       0.18 V at 86 dB, 2 kbit/s and f_L = 250 Hz.
     - minor
     - Figure corrected; 0.18 V is nine times the slicer threshold.
     - frame_20u_2k at ff_cold, where f_L is highest.
   * - R6
     - A GBW of 5 MHz at ss_hot gives an upper edge of 20.2 kHz, 1% over
       the row.
     - risks the upper edge
     - GBW of 6 MHz at ss_hot (8 MHz at tt) for both amplifiers.
     - upper_edge at every corner.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - RST_N low resets the logic, so a code loaded before the release is
       lost; a code loaded after it started no hold and no FAST window. A
       part with 3 mV of offset then takes over 40 ms to acquire.
     - blocks start-up in the field
     - Loading is clocked, after the release of RST_N. Each TRIM_LOAD
       asserts hold for 4 cycles, writes the code and then runs the full
       64-cycle FAST window.
     - startup bench: 3 mV of planted offset, searched at a first power-up,
       code stored by the bench, power cycle, RST_N release and TRIM_LOAD.
   * - S2
     - CLK may stop 6.4 ms after hold is released, but the count starts up
       to a cycle later. A 9.9 kHz clock gives only 63 edges, FAST stays
       high and the lower edge moves to 1 to 2 kHz.
     - risks the lower edge in the field
     - TRIM_DONE rises only once FAST has cleared, after a reset, a load and
       a search alike. The port table allows CLK to stop once TRIM_DONE is
       high, and the benches stop it there.
     - rows frame_done_before_clock_stop and startup_done_before_clock_stop.
   * - S3
     - No run checks that a part trimmed at 27 C and 1.80 V stays inside
       the servo range at -40 and 85 C and at the supply limits; a change
       of the input pairs' weighting can move a 3-sigma part by 1.1 mV.
     - risks every frame row in the field
     - A drift run: each mismatch sample is trimmed at 27 C and 1.80 V and
       read with the same code at -40 and 85 C at 1.71 and 1.89 V.
     - trim bench, rows trimmed_drift and trimmed_drift_servo (30 samples).
   * - S4
     - The residual was read after the search had released hold by itself,
       inside the FAST window, so the servo had removed most of it.
     - hides a failed trim behind the residual row
     - Hold stays asserted after the search while TRIM_START is high; the
       acquisition window starts when it falls.
     - frame bench at every corner, row frame_hold_through_search: hold
       stays asserted from the search until TRIM_START falls. The trim bench
       reads the residual on operating points with the servo held, and row
       residual_servo_held checks the servo capacitor there.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - The response from the EMF peaks above its 4 kHz gain at the coil's
       resonance near 107 kHz, above the first -3 dB crossing that the upper
       edge reads. The wide sweep of 40 points a decade misses most of the
       1.6 kHz wide peak and read 12 dB at tt.
     - minor (interference near 107 kHz)
     - The upper edge is kept. The ac bench adds a sweep from 60 to 180 kHz
       in 250 Hz steps and prints the peak and its frequency: 22.4 dB at
       107.2 kHz at tt on the extracted first stage.
     - ac bench at every corner (peak_db, peak_khz); crossing runs.
   * - C2
     - CI took 34 min 41 s and 273 CPU minutes on 8 cores before the layout,
       the model, the flow and the faults.
     - blocks the 30-minute aim
     - A 210 CPU-minute budget for the whole CI, kept per bench in the
       README. The trim search of each mismatch sample is made on operating
       points and joined with the drift run in one bench; the long
       transients use KLU; the servo bench starts from RST_N instead of a
       search; the configurations run side by side.
     - clean-clone CI time and the README's budget table; the frame delays
       and margins before and after KLU in the design notes.
   * - C3
     - With stage1 extracted flat, Tian's probe has no place between amp1's
       output and Rf1.
     - blocks pm_amp1 on the extraction
     - Stage1 brings OUT1 and FB1 out as two pins at its top edge, which
       tilvox_analog joins.
     - stage1_loop bench of signoff/tilvox_stage1.toml; loop bench.
   * - C4
     - A layout fault that leaves one Rf unit out passes LVS and leaves
       pm_amp1 unmoved.
     - blocks "layout fault caught"
     - The planted fault takes the summing wire from the wrong head of the
       Rf unit at the summing end, so sum1 lands on the next Rf node.
     - the [[fault]] of signoff/tilvox_stage1.toml, caught by LVS.
   * - C5
     - Stage2 used stage1's tilvox_feedback, which benches no longer reach
       once stage1 is listed with its layout.
     - blocks every bench
     - Stage2 has its own cell, tilvox_feedback2, written by the same
       generator and listed as a leaf.
     - every bench of signoff/tilvox.toml on the extracted stage1; a unit
       test that no bench or upper level places a child of stage1.
   * - C6
     - Once stage1 is extracted, a circuit fault planted in amp1's, the
       DAC's or stage1's schematic reaches no bench. A fault aimed at
       model_gain can never fail, because the model takes its parameters
       from the faulty blocks.
     - blocks two of the four planted faults
     - Circuit faults go into blocks that stay schematic. The servo's
       capacitor drawn at half its area moves lower_edge to 389 Hz at
       ff_cold on the transistors, and the model's own lower edge with it,
       so two named entries with the same patch aim at lower_edge and at
       the project row model_lower_edge. amp2's Miller capacitor CC2
       returned to MIR instead of GN drops pm_amp2 to 26 deg at tt and at
       ff_cold. Returned to GP instead, it left pm_amp2 at 89.6 deg,
       because the class-AB pair joins GP and GN, so that slip is not the
       planted one.
     - [[fault]] entries of signoff/tilvox.toml on lower_edge,
       model_lower_edge and pm_amp2.
   * - C7
     - The error sweep's noise referred to the EMF over 1 Hz to 10 MHz
       grows as (f/f0)^2 above the coil's resonance, so it can be neither
       synthesised nor decoded, and a flat source at the EMF would be
       multiplied by the coil's Q.
     - blocks make ber, or gives a wrong sensitivity
     - make ber refers the .noise at out2 to amp1's input, through the
       chain's gain from INP, and injects it behind the coil, synthesised
       from fixed seeds at 1 us points up to 500 kHz, with the coil
       resistor's own noise at the EMF. Before the sweep it reproduced the
       out2 noise of .noise within 0.2% at tt (89.6 against 89.5 mV) and
       at ff_hot (104.4 against 104.3 mV). The half-bit checker has an
       entry for model runs with no TRIM_DONE or CLK column.
     - make ber, with its check against .noise recorded in the datasheet.
   * - C8
     - The six leaf schematics are grids of devices joined only by net
       labels, so the drawing shows no topology to a reader.
     - minor (readability)
     - Later work: each leaf is to be redrawn with wires once the
       specification stands, with LVS of stage1 and the benches showing
       that no netlist moved. It is not done yet, because a redraw of
       six schematics at this point would rerun every bench for no change
       in the circuit.
     - later work, not run.

Review of the drawn first stage
-------------------------------

Each figure below names its run: "CI run" is the clean-clone run of commit
03486b3 on 8 cores (`HOME=$(mktemp -d) bash .ci/run`), where signoff/tilvox.toml
simulated every drawn block on its extraction and signoff/tilvox_analog.toml
the whole macro's flat extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - VREF was one ideal node in every bench, but in the drawn macro
       stage2's feedback current and the servo's return flow in VREF metal.
       Resistance shared with Rg1's return sits in series with the input:
       1 Ohm cost 0.6 to 0.9 dB, and 3 Ohm took chain_gain to 85.72 dB at
       ff_cold, below its 86 dB.
     - serious (chain_gain on the drawn macro)
     - Kelvin reference: Rg1 and the damping resistor return to VREFS, a
       pin of its own that carries no other current and is joined to VREF
       only at the coil's cold end. Nothing is shared inside the macro; the
       drawing script adds up 0.87 Ohm for VREFS from its pin to stage1,
       in series with Rg1 and the damping resistor alone, and VREF is drawn 3 um wide (10.5 Ohm from its
       pin to stage2).
     - LVS of tilvox_analog, which sees VREFS apart (SIGNOFF PASS in the CI
       run). Row return_shift: with 2 Ohm in series with the macro's VREF
       return the 4 kHz gain moves by -0.0082 to -0.0117 dB over the five
       corners, against 0.1 dB, both on the drawn blocks (signoff/tilvox.toml)
       and on the macro's flat extraction (signoff/tilvox_analog.toml).
   * - D2
     - At the coil's resonance INP sees 45 kOhm to VREF and the chain still
       has about 74 dB, so a few femtofarads from out2 to INP close a loop:
       5 fF raised the peak from 25.4 to 42.2 dB over the 4 kHz gain at
       ff_cold.
     - serious (oscillation near 107 kHz)
     - 10 kOhm of res_high_po from INP to VREFS inside stage1 damps the
       tank; INP runs beside VREFS to the boundary, and out2, DOUT, the code
       lines, HOLD and FAST are kept away from INP and sum1.
     - ac bench in the CI run: peak 4.80 to 8.57 dB over the 4 kHz gain
       without coupling, and row peak_couple, with 2 fF from out2 to INP,
       5.04 to 9.08 dB (ff_cold) against 20 dB. The coupling bench reads at
       most 0.31 fF (D1 to sum1) from the macro's extraction against 1 fF,
       and none to INP. input_noise stays at most 22.3 nV/rtHz (ff_hot) and
       upper_edge at least 26.6 kHz (ss_hot).
   * - D3
     - With FAST low the servo's fast core floated, held only by off
       devices, two of which touch the C node; their leakage depends on
       where those nodes drift.
     - moderate
     - Five clamps gated by FAST's complement hold fold1f, fold2f, src2f,
       mir1f and mir2f at VREF while FAST is low, so the devices on the C
       node are hard off with no drain-source voltage.
     - servo hold bench at ff_hot, HOLD high and FAST low: the C node's
       leakage fell from 10.0 to 3.7 pA (TILVOX design notes, Layout of the
       macro). Rows residual_servo_held (at most 0.018 mV) and
       trimmed_drift_servo (at most 20.2 mV) in the CI run.
   * - D4
     - Two start-up sentences of the datasheet went beyond their runs: the
       settling after a load was run with a code found at the same
       temperature on a nominal part, and the release of RST_N with neither
       search nor load was run at code 32 with no mismatch.
     - moderate (datasheet)
     - The startup bench loads a stored code into a part that has drifted by
       more than any 27 C code of the 30 mismatch samples drifts at the ends,
       at every corner, and the datasheet says what was run; the sentence on
       RST_N without a search or a load now says only that the bias is ready.
     - startup bench in the CI run: 3 mV of planted offset searched (codes
       49 to 55), 0.35 mV of drift during a power cycle against 160 uV at
       worst in the trim bench, the code loaded: out2 enters the 50 mV band
       3.1 to 3.8 ms after RST_N. When the acquisition window ends it leaves
       the band for 9 to 12 us (up to 0.22 V), so the startup row reads
       7.26 ms; that excursion, through the complement of FAST that the D3
       clamps brought along gm2's output mirror, is open (TILVOX design
       notes, Layout of the macro; pending list).
   * - D5
     - The macro shares VDD with the secure element's logic, and its supply
       rejection had not been measured.
     - moderate (interference)
     - The ac bench drives VDD alone and prints the rejection referred to
       the EMF at 4 and 20 kHz; the datasheet gives the curve and the ripple
       that costs 1 dB of sensitivity.
     - ac bench in the CI run: 70.30 to 74.79 dB at 4 kHz and 56.93 to
       61.14 dB at 20 kHz over the five corners, ss_hot lowest (TILVOX
       datasheet, Supply rejection).
   * - D6
     - The sensitivity margin at the worst corner was thin: the model's sweep
       put a frame error rate of 1e-3 between 16 and 20 uV at ff_hot,
       2 kbit/s.
     - minor (margin)
     - The damping was to cost no sensitivity; the margin is to come from a
       decoder that votes over the half-bit, later work.
     - make ber on commit 589cc54, with the damping resistor and every
       block drawn: 1e-3 frame errors at 13 uV at tt and 4 kbit/s, between
       13 and 16 uV at tt and 2 kbit/s and at ff_hot and 4 kbit/s, and
       between 16 and 20 uV at ff_hot and 2 kbit/s, the same bounds as
       before the damping (TILVOX datasheet, Sensitivity). The margin at
       ff_hot and 2 kbit/s is still thin; the decoder is later work.

Found on the drawn macro
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - A 10 uV step with FAST high overshot 0.29% (ff_cold): the main
       mirror's pole lay below the FAST crossover.
     - moderate
     - Main pair held at VREF while FAST is high, nine fast tail units.
     - servo_overshoot_fast: 0.004% worst, CI run of f0467c1.
