# TILVOX

TILVOX is a SKY130 hard macro: the low-frequency magnetic receiver of a
payment SIM card's secure element. A point-of-sale reader induces 20 to 50 uV
in the card's coil; TILVOX amplifies it through two direct-coupled class-AB
stages of gain 159, with no coupling capacitor or filter between them, and a
single continuous-time comparator with hysteresis slices the second output
against VREF into a differential Manchester stream at 2 to 4 kbit/s. A 6-bit
current DAC, set by an on-chip successive-approximation search at wafer
probe, trims the input offset, and a subthreshold gm-C servo removes what the
trim leaves and sets the lower band edge. It runs from 1.71 to 1.89 V over
-40 to 85 C, with VREF and a 1 uA bias current from outside.

```
 coil (outside)          stage1                          stage2                 slicer
 EMF-10R-1mH-+-- INP --+-->[amp1]--+-- out1 -->[amp2]--+-- out2 -->[comp+hyst]--> DOUT
  2.2nF      |       Rdamp  |  Rf1 |            |  Rf2 |                 ^
 VREFS ------+---------+----+-[Rg1]+ sum1  VREF +-[Rg2]+          VREF --+
                               ^   ^                    |
                  trimdac -----+   +----- servo <-------+  (senses out2 - VREF)
                  ^ code[5:0]            ^ hold, fast
                  +------- tilvox_trim (SAR, 10 kHz) <---- DOUT
```

VREFS is the input's own reference (Rg1 and the damping resistor Rdamp),
joined to VREF only at the coil's cold end.

## Results

Every figure below comes from the clean-clone CI run of commit f0467c1 on 8
cores (`HOME=$(mktemp -d) bash .ci/run`), at all five corners of `make
test`: tt (1.80 V, 27 C), ss and ff at both temperature ends, with VDD at
1.71 V on ss and 1.89 V on ff. All five configurations ended SIGNOFF PASS.
The source column says what the row read: "drawn blocks" is a chain bench
of signoff/tilvox.toml holding the extractions of all five drawn blocks
(stage1, stage2, the servo, the slicer and the bias, fingers merged) with
the top-level wire loads of the macro's extraction, and the kit's buffers
from their SPICE netlists (signoff prints such rows as "met on the
schematic" because of those buffers); "macro" is the whole macro's flat
extraction (signoff/tilvox_analog.toml); "stage1" and "stage2" are a block's
own configuration on its extraction. The TILVOX datasheet gives min, typ and
max of every row from the same run.

| row | limit | tt | worst (corner) | source | bench |
|---|---|---|---|---|---|
| function_typical, function | 200 of 200 half-bits | 200 | 200 at every corner | drawn blocks | frame |
| frame_20u_4k, frame_20u_2k | 50 of 50 half-bits | 50, 50 | 50 at every corner | drawn blocks | frame |
| supply_current | at most 90 uA | 58.4 uA | (tt only) | drawn blocks | frame (idle window, VDD and IBIAS) |
| chain_gain | at least 86 dB | 88.00 dB | 87.88 dB (ss_hot) | drawn blocks | ac |
| chain_gain (signoff/tilvox_analog.toml) | at least 86 dB | 88.00 dB | 87.88 dB (ss_hot) | macro | ac |
| upper_edge | at least 20 kHz | 35.1 kHz | 26.5 kHz (ss_hot) | drawn blocks | ac |
| lower_edge | at most 300 Hz | 134 Hz | 191 Hz (ff_cold) | drawn blocks | ac |
| input_noise | at most 35 nV/rtHz | 19.2 nV/rtHz | 22.3 nV/rtHz (ff_hot) | drawn blocks | noise |
| noise_integrated (stretch) | at most 4 uV rms | 2.53 uV rms | 2.95 uV rms (ff_hot) | drawn blocks | noise |
| residual_offset | at most 200 uV | 4.5 to 152.2 uV over 30 samples | 152.2 uV (sample 8) | drawn blocks | trim |
| pm_amp1 | at least 50 deg | 92.4 deg | 92.2 deg (ff_hot) | drawn blocks | loop |
| pm_amp1 (signoff/tilvox_stage1.toml) | at least 50 deg | 88.7 deg | 88.4 deg (ss_cold) | stage1 | stage1_loop |
| pm_amp2 | at least 50 deg | 92.0 deg | 91.7 deg (ff_hot) | drawn blocks | loop |
| pm_amp2 (signoff/tilvox_stage2.toml) | at least 50 deg | 87.9 deg | 87.7 deg (ss_cold) | stage2 | stage2_loop |
| servo_overshoot, normal mode | at most 0.1% | 0.000% | 0.002% (ss_hot) | drawn blocks | servo |
| servo_overshoot (signoff/tilvox_servo.toml) | at most 0.1% | 0.000% | 0.002% (ss_hot) | drawn blocks | servo |
| servo_overshoot_fast, FAST held high | at most 0.1% | 0.002% | 0.004% (ff_cold) | drawn blocks | servo_fast |
| servo_overshoot_fast (signoff/tilvox_servo.toml) | at most 0.1% | 0.002% | 0.004% (ff_cold) | drawn blocks | servo_fast |
| startup | at most 20 ms | 7.26 ms | 7.27 ms (ss_hot) | drawn blocks | startup |
| model_gain | at most 1 dB | 0.125 dB | 0.148 dB (ss_hot) | model against drawn blocks | model |
| logic_bench | no failure | 0 | | RTL | logic |
| reset_unknown | no unknown output | 0 | | RTL | reset |
| flow_violations | none | 0 | | routed tilvox_trim | flow |
| setup_slack_slow, setup_slack_fast | at least 0 ns | 89,997 and 89,999 ns | | routed tilvox_trim | flow |
| hold_slack_slow, hold_slack_fast | at least 0 ns | 0.361 and 0.144 ns | | routed tilvox_trim | flow |

The startup row reads a short excursion of out2 when the acquisition window
ends: out2 enters the 50 mV band 3.1 to 3.8 ms after RST_N, leaves it for
9 to 12 us (up to 0.22 V) as TRIM_DONE rises, and stays in it from then on.
The excursion is open: the complement of FAST, wired to the servo's
fast-core clamps, couples 23 fF into the gate of gm2's output mirror
(TILVOX design notes; pending list).

The ac bench also prints the highest gain above the 20 kHz band, from a
sweep of 60 to 180 kHz in 250 Hz steps: with the damping resistor the
coil's resonance at 106.8 kHz peaks 4.8 (ss_hot) to 8.6 dB (ff_cold) above
the 4 kHz gain. At ff_cold the response stays within 3 dB of its 4 kHz
value up to the resonance, so the upper edge there reads 121.7 kHz, past
it. Its supply rejection, referred to the EMF, is 70.3 to 74.8 dB at 4 kHz
and 56.9 to 61.1 dB at 20 kHz (ss_hot lowest).

Before trim the input offset over the 30 samples runs from -1816 to +616 uV
(sigma 548 uV), with codes 19 to 36. The frame bench measured chain delays
of 5.5 to 9.25 us (ss_hot longest), and the smallest distance from a
half-bit's sampling instant to an edge of DOUT was 59.7 us of the 125 us
half-bits at 4 kbit/s and 121.35 us of 250 us at 2 kbit/s.

The project adds rows of its own for the cases of the reviews (TILVOX design
review):

| row | limit | tt | worst | source | bench |
|---|---|---|---|---|---|
| model_lower_edge | at most 300 Hz | 139 Hz | 196 Hz (ff_cold) | model | model |
| return_shift | 2 Ohm in the VREF return moves the 4 kHz gain by at most 0.1 dB | -0.0097 dB | -0.0117 dB (ff_cold) | drawn blocks; macro the same | ac |
| peak_couple | resonance peak with 2 fF from out2 to INP at most 20 dB over the 4 kHz gain | 7.21 dB | 9.07 dB (ff_cold) | drawn blocks; macro the same | ac |
| coupling | at most 1 fF from out2, DOUT, D5 to D0, HOLD, FAST to INP or sum1 | 0.31 fF (D1 to sum1), none to INP | | macro | coupling |
| residual_servo_held | servo capacitor within 5 mV of VREF | 0.021 mV worst of 30 samples | | drawn blocks | trim |
| frame_hold_through_search | hold not released before TRIM_START falls | 0 ms | 0 ms at every corner | drawn blocks | frame |
| frame_done_before_clock_stop | TRIM_DONE before the last CLK edge | 0.40 ms before | 0.40 ms at every corner | drawn blocks | frame |
| servo_quiet_after_done | out2 within 50 mV of VREF after TRIM_DONE | 6.4 mV | 10.6 mV (ff_hot) | drawn blocks | servo |
| startup_done_before_clock_stop | TRIM_DONE before the last CLK edge | 0.50 ms before | 0.50 ms at every corner | drawn blocks | startup |
| trimmed_drift | at most 800 uV | 6.6 to 241.3 uV over 30 samples | 241.3 uV (sample 8) | drawn blocks | trim |
| trimmed_drift_servo | out2 within 50 mV of VREF | 2.4 to 15.9 mV over 30 samples | 15.9 mV (sample 21) | drawn blocks | trim |

Planted faults, each caught in that run: the servo's capacitor at 14 of its
28 units, in its schematic and its drawing (lower_edge 360.2 Hz and
model_lower_edge 364.0 Hz at ff_cold), amp2's Miller capacitor CC2 on MIR
instead of GN, in both views (pm_amp2 17.7 to 21.3 deg in the loop bench
and 25.2 to 28.1 deg in stage2_loop), the trim decision on the second edge
(968 failures of the logic bench), and stage1's summing wire on the wrong
Rf node (LVS).

`make ber` ran outside CI on commit 589cc54 (the model set from the drawn
blocks' extractions, its noise estimated from .noise; seeds 4001 to 4010
and 2001 to 2010, 1,000 frames a point): a frame error rate of 1e-3 lies at
13 uV at tt and 4 kbit/s, between 13 and 16 uV at tt and 2 kbit/s and at
ff_hot and 4 kbit/s, and between 16 and 20 uV at ff_hot and 2 kbit/s, with
no frame error at 20 uV. The TILVOX datasheet has the table, the plots and
the trim procedure.

## Layout

The analog macro tilvox_analog is drawn in Magic from the kit's device
generators, one Tcl script a block (layout/tilvox_stage1.tcl,
tilvox_stage2.tcl, tilvox_servo.tcl, tilvox_slicer.tcl, tilvox_bias.tcl) and
a short top script (layout/tilvox_analog.tcl) that places the five blocks in
two rows, wires them on metal3 and metal4, draws the VSS and VDD rings and
the straps, puts every port on the boundary as a labelled pin and writes the
LEF (build/lef/tilvox_analog.lef). It measures 1139.5 x 489.6 um. The TILVOX
datasheet (section Layout and pin placement) has the pin table, the block
sizes and a picture made from the built GDS. The trim logic is placed and
routed apart by the OpenROAD flow (`make flow`).

The chain benches simulate each drawn block's extraction: Magic's flat
extraction with every capacitance (layout/extract.tcl), with the parallel
fingers of each transistor merged into one device by
scripts/merge_fingers.tcl (`make pex`). signoff's pex check compares that
netlist with the schematic and with its own extraction's capacitance. The
merge gives the same figures in a third of the simulation time (TILVOX
design notes, section Simulation time).

## Commands

- `make` builds everything from source (xschem netlists, the compiled trim
  logic, the layouts and their extractions, the generated sources checked against their
  generators), runs the frame bench at tt and prints the half-bits it sent
  and decoded.
- `make test` is the CI check: the build, the tests of the measurement
  scripts, then `signoff run` whole on each configuration in signoff/, side
  by side, and the pending list. It fails on SIGNOFF FAIL or SIGNOFF ERROR.
- `make layout` draws every block and the macro into build/layout (and the
  macro's LEF into build/lef); `make pex` extracts the five blocks for the
  chain benches into build/pex; `make picture` redraws
  doc/stage1_layout.png and doc/analog_layout.png from the GDS (needs
  KLayout's Python module, as `PYTHON_EXE`).
- `make crossings` runs the block benches and the chain's ac and loop
  benches at the crossings of the TILVOX crossing runs note, outside CI.
- `make logic-bench`, `make reset-bench` and `make flow` run the trim
  logic's testbench, its reset test and its OpenROAD flow (into
  build/logic, build/reset and build/flow) as the CI does.
- `make ber` sweeps frame and bit errors against EMF amplitude on the
  Verilog-A model, outside CI (TILVOX datasheet, section Sensitivity),
  two runs at a time unless `BER_JOBS` says how many.
- `make plots` draws the datasheet's plots into doc/ from the run folders
  of the last `make test` and the table of `make ber`, with gnuplot, which
  it installs if absent.

Tools: xschem 3.4, ngspice 45 with XSPICE, d_cosim and OSDI, OpenVAF for
the model, Icarus Verilog 13, Magic 8.3 (the layouts and the extraction
for the chain benches), netgen and KLayout (used by signoff for the drawn
blocks), Yosys and OpenROAD with OpenROAD-flow-scripts
under `FLOW_HOME` for the trim logic's flow, Tcl 8.6 with tcltest and
tcllib, GNU make, gnuplot for the plots only, the sky130A PDK under
`PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list. In the CI run
above all five configurations (signoff/tilvox_stage1.toml,
tilvox_stage2.toml, tilvox_servo.toml, tilvox_analog.toml and tilvox.toml)
ended SIGNOFF PASS. The pending list (signoff/pending, printed at the end of
`make test`) holds one row of the project's own, the excursion of out2 when
the acquisition window ends; no row of the specification is on it.

## Ports

| port | dir | level | use |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | one supply for analog and logic |
| INP | in | VREF +- 50 uV | coil hot end |
| VREFS | in | VDD/2 | input reference: Rg1 and the damping resistor; the coil's cold end, joined to VREF there and nowhere else |
| VREF | in | VDD/2 | reference of stage2, the servo and the slicer |
| IBIAS | in | 1 uA sunk | bias reference, into an NMOS diode |
| CLK | in | 10 kHz | trim and acquisition clock; may stop once TRIM_DONE is high |
| RST_N | in | CMOS | low: logic reset, code 32, servo held |
| TRIM_START | in | CMOS | rising edge starts the search; the servo stays held while it is high |
| TRIM_LOAD, TRIM_IN[5:0] | in | CMOS | load a stored code, after RST_N is released |
| TRIM_CODE[5:0], TRIM_DONE | out | CMOS | code read back for storage; acquisition finished |
| DOUT | out | CMOS | sliced differential Manchester stream |

Every release of the servo's hold (after a search once TRIM_START falls,
after a load, and after RST_N) is followed by 64 CLK cycles in which the
servo runs eight times faster: its main core's input is held at VREF and
its fast core integrates alone. TRIM_DONE rises only when that window has
ended, so CLK may be stopped from then on. A load takes TRIM_IN on the third
CLK edge after TRIM_LOAD rises: hold TRIM_LOAD high for at least three
cycles with TRIM_IN stable. The search asserts hold, sets code 32, waits four
cycles and decides each bit, MSB first, on the third edge after its trial:
22 cycles, 2.2 ms at 10 kHz.

While hold is asserted, a start-up aid in the servo pulls the gate of its
gm1 core's fold sources down with 31 nA, so the core is biased before hold
falls, from power-up (RST_N low) as after a search or a load.

## Benches

Every bench drives INP through the coil model (EMF source, 10 Ohm and 1 mH
in series, 2.2 nF across INP and VREF), VREF at VDD/2 through 1 kOhm with
100 nF, VDD through 2 Ohm, IBIAS from a 1 uA source with 100 MOhm across it,
and CLK, RST_N and TRIM_START through 1 kOhm with 1 us edges. The logic runs
in Icarus through d_cosim, behind kit buffers in both directions.

The frames are differential Manchester with a transition in the middle of
every bit and one more at the start of every 0, as in the reference paper's
section 4.3 (An Improved Design and Implementation of a Range-Controlled
Communication System for Mobile Phones). A frame is the preamble 111111110
and the data word 0x7F16 (0111 1111 0001 0110): a run of seven 1s, the
longest the scrambler allows, a run of three 0s and single bits of both
values. The EMF steps between -A and +A with 10 us edges.

| bench | what it runs |
|---|---|
| frame | power-up, search with zero EMF, acquisition window, CLK stopped, then 20 uV at 4 and 2 kbit/s and 50 uV at 4 and 2 kbit/s; each half-bit of DOUT sampled at its centre after the chain delay measured on that frame's preamble |
| ac | EMF to out2 with the servo in normal mode, code found by a DC search; a fine sweep around the coil's resonance; again with 2 fF from out2 to INP, with 2 Ohm in series with the macro's VREF return, and from VDD for the supply rejection |
| noise | `.noise` referred to the EMF: spot at 4 kHz and 500 Hz to 20 kHz |
| loop | loop gain of each amplifier in place by Tian's method, amp1's probe between stage1's OUT1 and FB1 |
| servo | power-up, RST_N released at 0.5 ms with code 32 and the acquisition window, then a 10 uV EMF step with a 100 us edge |
| servo_fast | power-up with hold asserted, hold released at 0.5 ms with FAST held high and code 32, no trim logic, then a 10 uV EMF step with a 10 us edge at 5 ms (also in signoff/tilvox_servo.toml) |
| startup | 3 mV of planted offset searched at a first power-up, the code stored by the bench, a power cycle in which the offset grows by 0.35 mV (more than any mismatch sample's code drifts at the ends), RST_N released and the stored code loaded |
| trim | per mismatch sample on operating points, servo held: the offset at code 32, the search, the residual at 27 C and 1.80 V, then the same code at -40 and 85 C at both supply limits |
| stage1_loop | amp1's loop gain in the extracted stage1, loaded by stage2 (signoff/tilvox_stage1.toml) |
| stage2_loop | amp2's loop gain in the extracted stage2, loaded by the slicer's and the servo's inputs (signoff/tilvox_stage2.toml) |
| ac, on the macro | the ac bench on the flat extraction of the whole macro, with its top-level wiring (signoff/tilvox_analog.toml) |
| coupling | command, no corners: coupling capacitances from out2, DOUT, FAST, HOLD and the code lines to INP and sum1 in the macro's extraction, against 1 fF (signoff/tilvox_analog.toml) |
| model | command: block runs at the corner (each stage's AC, the servo's gm1, gm2 and capacitor, amp1's noise, the slicer), the Verilog-A chain set from them, and the transistor chain's gain at 4 kHz for comparison |
| logic | command, no corners: self-checking SystemVerilog testbench of tilvox_trim in Icarus, around a behavioural chain and slicer with a 60 us settling delay |
| reset | command, no corners: every input unknown, RST_N low, any unknown output counted |
| flow | command, no corners: tilvox_trim through OpenROAD-flow-scripts for sky130hd (slow and fast Liberty, 5% derate), then DRC, antenna, electrical and slack at each corner alone |

## CPU time

The CI run above took 17 min 24 s on 8 cores and 123 CPU minutes (user and
system time of `bash .ci/run` and all it started), against the aims of 30
minutes on 8 cores and 90 minutes under a cap of two cores. Nothing else
ran during it. The times a run below are wall-clock times of each run
folder, with up to 24 processes sharing the 8 cores, so they are upper
bounds of its CPU time, and their sum is larger than the CPU time for that
reason.

| bench or check | runs in CI | time a run | sum |
|---|---|---|---|
| frame | 5 corners | 541 to 599 s | 47.7 min |
| trim | 30 samples at tt | 47 to 77 s | 28.3 min |
| ac (signoff/tilvox.toml) | 5 corners | 77 to 151 s | 10.2 min |
| startup | 5 corners | 78 to 85 s | 6.8 min |
| servo | 5 corners | 56 to 69 s | 5.0 min |
| noise | 5 corners | 24 to 62 s | 3.9 min |
| model | 5 corners | 21 to 42 s | 2.6 min |
| loop | 5 corners | 16 to 34 s | 2.2 min |
| servo_fast | 5 corners | 13 to 15 s | 1.2 min |
| flow | once, 2 cores | 77 s | 1.3 min |
| logic, reset | once | under 1 s | |
| four planted faults of signoff/tilvox.toml | their rows at 5 corners | | 88 s wall |
| signoff/tilvox_stage1.toml | DRC, LVS, extraction, stage1_loop at 5 corners, 1 fault | | 231 s wall |
| signoff/tilvox_stage2.toml | DRC, LVS, extraction, stage2_loop at 5 corners, 1 fault | | 87 s wall |
| signoff/tilvox_servo.toml | DRC, LVS, extraction of 5 blocks, servo and servo_fast at 5 corners | | 393 s wall |
| signoff/tilvox_analog.toml | DRC, LVS, extraction, LEF of the macro, ac at 5 corners, coupling | | 577 s wall |
| build and script tests | | | about 1 min |
| all | | | 123 CPU minutes, 17 min 24 s on 8 cores |

Before the chain benches took the merged extractions, the same frame bench
at tt took 757 s of one core on an idle machine against 253 s now, with the
same figures (TILVOX design notes, Simulation time).

On a machine whose CPU time is capped below the cores it shows, every run
gets a small share, because signoff starts as many runs as there are cores
and the configurations run side by side; the frame bench therefore has a
time-out of 120 minutes. Clean-clone runs of `bash .ci/run` under a cap of
two cores out of eight (a cgroup quota of 200 ms each 100 ms):

| commit | result | wall time | frame runs |
|---|---|---|---|
| cd375ac, frame time-out 30 minutes | SIGNOFF FAIL: all five frame runs timed out | 48 min 35 s | stopped at 30 min |
| cd375ac, frame time-out 120 minutes | both configurations SIGNOFF PASS | 58 min 56 s | 41 to 50 min |
| 589cc54, frame time-out 120 minutes, five configurations | all five SIGNOFF PASS | 68 min 37 s, 136 CPU minutes | 40 to 45 min |
| f0467c1, with the servo_fast bench | all five SIGNOFF PASS | 53 min 47 s, 106 CPU minutes | 33 to 36 min |

The run of 589cc54 had `make ber` on five more cores beside it. The run of
f0467c1 is of the commit of the CI run above. Beside it ran only the
servo's crossing benches and one startup run, about 6 CPU minutes on the
other cores. It gave the same figures but for servo_quiet_after_done at
ff_hot (10.59 against 10.57 mV).
