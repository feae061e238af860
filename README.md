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

Every figure below comes from the clean-clone CI run of commit b3b535e
(`HOME=$(mktemp -d) bash .ci/run`), which simulated the extracted first
stage (tilvox_stage1, drawn in Magic) with the rest of the chain as
schematic with estimated wire loads, at all five corners of `make test`: tt
(1.80 V, 27 C), ss and ff at both temperature ends, with VDD at 1.71 V on ss
and 1.89 V on ff. Both configurations ended SIGNOFF PASS. The source column
says which netlist or model the row read. The TILVOX datasheet gives min,
typ and max of every row from the same run.

| row | limit | tt | worst (corner) | source | bench |
|---|---|---|---|---|---|
| function_typical, function | 200 of 200 half-bits | 200 | 200 at every corner | extracted stage1 | frame |
| frame_20u_4k, frame_20u_2k | 50 of 50 half-bits | 50, 50 | 50 at every corner | extracted stage1 | frame |
| supply_current | at most 90 uA | 58.4 uA | (tt only) | extracted stage1 | frame (idle window, VDD and IBIAS) |
| chain_gain | at least 86 dB | 88.05 dB | 87.96 dB (ss_hot) | extracted stage1 | ac |
| upper_edge | at least 20 kHz | 42.9 kHz | 30.8 kHz (ss_hot) | extracted stage1 | ac |
| lower_edge | at most 300 Hz | 143 Hz | 205 Hz (ff_cold) | extracted stage1 | ac |
| input_noise | at most 35 nV/rtHz | 19.1 nV/rtHz | 22.2 nV/rtHz (ff_hot) | extracted stage1 | noise |
| noise_integrated (stretch) | at most 4 uV rms | 2.53 uV rms | 2.94 uV rms (ff_hot) | extracted stage1 | noise |
| residual_offset | at most 200 uV | 2.3 to 151.3 uV over 30 samples | 151.3 uV (sample 19) | extracted stage1 | trim |
| pm_amp1 | at least 50 deg | 89.4 deg | 89.0 deg (ss_cold) | extracted stage1 | loop |
| pm_amp1 (signoff/tilvox_stage1.toml) | at least 50 deg | 88.7 deg | 88.4 deg (ss_cold) | extracted stage1 | stage1_loop |
| pm_amp2 | at least 50 deg | 88.8 deg | 88.6 deg (ss_cold) | extracted stage1 | loop |
| servo_overshoot | at most 0.1% | 0.000% | 0.002% (ss_hot) | extracted stage1 | servo |
| startup | at most 20 ms | 2.10 ms | 2.10 ms (tt) | extracted stage1 | startup |
| model_gain | at most 1 dB | 0.095 dB | 0.110 dB (ff_hot) | model against extracted stage1 | model |
| logic_bench | no failure | 0 of 252 cases | | RTL | logic |
| reset_unknown | no unknown output | 0 | | RTL | reset |
| flow_violations | none | 0 | | routed tilvox_trim | flow |
| setup_slack_slow, setup_slack_fast | at least 0 ns | 89,996.6 and 89,999.0 ns | | routed tilvox_trim | flow |
| hold_slack_slow, hold_slack_fast | at least 0 ns | 0.361 and 0.144 ns | | routed tilvox_trim | flow |

The ac bench also prints the highest gain above the 20 kHz band, from a
sweep of 60 to 180 kHz in 250 Hz steps: the coil's resonance at 107.2 kHz
peaks 22.4 dB above the 4 kHz gain at tt, 19.2 dB at ss_hot and 25.4 dB at
ff_cold. At ff_cold the response stays within 3 dB of its 4 kHz value up to
the resonance, so the upper edge there reads 123 kHz, past it.

Before trim the input offset over the 30 samples runs from -1666 to +843 uV
(sigma 564 uV), with codes 21 to 37. The frame bench measured chain delays of
4.8 to 8.5 us (ss_hot longest), and the smallest distance from a half-bit's
sampling instant to an edge of DOUT was 61.9 us of the 125 us half-bits at
4 kbit/s and 123.5 us of 250 us at 2 kbit/s.

The project adds rows of its own for the cases of the reviews (TILVOX design
review):

| row | limit | tt | worst | source | bench |
|---|---|---|---|---|---|
| model_lower_edge | at most 300 Hz | 147 Hz | 211 Hz (ff_cold) | model | model |
| residual_servo_held | servo capacitor within 5 mV of VREF | 0.016 mV worst of 30 samples | | extracted stage1 | trim |
| frame_hold_through_search | hold not released before TRIM_START falls | 0 ms | 0 ms at every corner | extracted stage1 | frame |
| frame_done_before_clock_stop | TRIM_DONE before the last CLK edge | 0.40 ms before | 0.40 ms at every corner | extracted stage1 | frame |
| servo_quiet_after_done | out2 within 50 mV of VREF after TRIM_DONE | 5.0 mV | 13.7 mV (ff_hot) | extracted stage1 | servo |
| startup_done_before_clock_stop | TRIM_DONE before the last CLK edge | 0.50 ms before | 0.50 ms at every corner | extracted stage1 | startup |
| trimmed_drift | at most 800 uV | 11.5 to 192.1 uV over 30 samples | 192.1 uV (sample 4) | extracted stage1 | trim |
| trimmed_drift_servo | out2 within 50 mV of VREF | 4.0 to 28.5 mV over 30 samples | 28.5 mV (sample 10) | extracted stage1 | trim |

Planted faults, each caught in that run: the servo's capacitor at half its
area (lower_edge 389 Hz and model_lower_edge 399 Hz at ff_cold), amp2's
Miller capacitor CC2 on MIR instead of GN (pm_amp2 24.9 to 27.5 deg), the
trim decision on the second edge (968 failures of the logic bench), and
stage1's summing wire on the wrong Rf node (LVS).

`make ber` ran once, outside CI, on the model with its noise estimated from
.noise (seeds 4001 to 4010 and 2001 to 2010, 1,000 frames a point): a frame
error rate of 1e-3 lies between 13 and 16 uV at tt at both rates and at
ff_hot at 4 kbit/s, and between 16 and 20 uV at ff_hot at 2 kbit/s, with no
frame error at 20 uV. The TILVOX datasheet has the
table, the plots and the trim procedure.

## Layout

The analog macro tilvox_analog is drawn in Magic from the kit's device
generators, one Tcl script a block (layout/tilvox_stage1.tcl,
tilvox_stage2.tcl, tilvox_servo.tcl, tilvox_slicer.tcl, tilvox_bias.tcl) and
a short top script (layout/tilvox_analog.tcl) that places the five blocks in
two rows, wires them on metal3 and metal4, draws the VSS and VDD rings and
the straps, puts every port on the boundary as a labelled pin and writes the
LEF (build/lef/tilvox_analog.lef). It measures 1122.9 x 489.6 um. The TILVOX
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
above both signoff/tilvox_stage1.toml and signoff/tilvox.toml ended
SIGNOFF PASS, with an empty pending list.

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
servo runs eight times faster. TRIM_DONE rises only when that window has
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
| startup | 3 mV of planted offset searched at a first power-up, the code stored by the bench, a power cycle, RST_N released and the code loaded |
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

The CI run above took 17 min 33 s on 8 cores and 101 CPU minutes (user and
system time of `bash .ci/run` and all it started), against a budget of 210
CPU minutes and an aim of 30 minutes. `make ber` was running on two more
cores during that run. The times a run below are wall-clock times of each
run folder, with up to ten processes sharing the 8 cores, so they are upper
bounds of its CPU time; their sum (129 minutes) is larger than the CPU time
for that reason.

| bench | runs in CI | time a run | sum |
|---|---|---|---|
| frame | 5 corners | 817 s | 68.1 min |
| trim | 30 samples at tt | 60 s | 29.8 min |
| startup | 5 corners | 117 s | 9.7 min |
| servo | 5 corners | 103 s | 8.6 min |
| ac | 5 corners | 34 s | 2.8 min |
| loop | 5 corners | 32 s | 2.7 min |
| model | 5 corners | 29 s | 2.4 min |
| noise | 5 corners | 29 s | 2.4 min |
| flow | once, 2 cores | 51 s | 0.8 min |
| logic, reset | once | under 1 s | |
| four planted faults of signoff/tilvox.toml | their rows at 5 corners | | 62 s wall |
| signoff/tilvox_stage1.toml | DRC, LVS, extraction, 5 corners, 1 fault | | under 1 min |
| build and script tests | | | under 1 min |
| all | | | 101 CPU minutes, 17 min 33 s on 8 cores |

On a machine whose CPU time is capped below the cores it shows, every run
gets a small share, because signoff starts as many runs as there are cores
and both configurations run side by side. With a cap of two cores out of
eight (a cgroup quota), clean-clone runs of `bash .ci/run` gave:

| commit | frame time-out | result | wall time | frame runs |
|---|---|---|---|---|
| cd375ac | 30 minutes (signoff's default) | SIGNOFF FAIL: all five frame runs timed out | 48 min 35 s | stopped at 30 min |
| cd375ac and the frame bench's `minutes = 120` | 120 minutes | both configurations SIGNOFF PASS, every figure as on 8 free cores | 58 min 56 s | 41 to 50 min |

The first of these ended as a CI run of cd375ac had, after 2,227 s.

A second clean-clone run, of commit 139c77b (documents, plots, their scripts
and two unit tests on top of b3b535e), with nothing else running, took 10 min 56 s and
80 CPU minutes, and every figure of both configurations was unchanged.
