# POISE

POISE is a hard macro on SKY130 that scans a column of sixteen photodiode pixels, and a seventeenth trim position, onto one logarithmic output for a wearable pulse-oximetry chip. It works by current-mode scanning at virtual ground. Every pixel sources its photocurrent into one of two wires held at 0.60 V: the selected pixel into the scan line, which a logarithmic current-sense amplifier holds at virtual ground, and the other sixteen positions into the reference line, which a pin holds. No photodiode changes voltage when it is selected (section 6 gives the exception, a bright step at the slow corner), so each pixel settles against the feedback device's conductance and not by recharging a column. The technique is that of Mead and Delbrück, "Scanners for Visualizing Activity of Analog VLSI Circuitry", sections 2.4 and 4.2.

The pins of `poise` are listed below. The sequencer adds CLK, RST_N and HOLD as inputs and FRAME as an output, and drives SEL.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 V | one supply for the analog blocks and the select drivers |
| PIX[15:0] | current in | held at VREF | pixel currents, 20 nA to 5 uA, sourced into the pin |
| ITRIM | current in | held at VREF | trim position, 100 nA during trim, open in the field |
| VREF | analog in | 0.60 V through 10 ohm | sense amplifier reference |
| REFLINE | analog | 0.60 V through 10 ohm | reference line, returns up to 80 uA |
| SEL[16:0] | digital in | VSS or VDD | position k on SCAN when high |
| TRIM[4:0] | digital in | VSS or VDD | level-shift code, 16 is mid-scale |
| VOUT | analog out | 0.49 to 1.26 V over corners, before trim | logarithmic output, 0.9 V at 100 nA and 27 C after trim, falls with current |

## 1 Block diagram

```
 PIX[15:0] --+                                      VREF (pin, 10 ohm)
 ITRIM ------+--> steer_array --SCAN--> log_amp --VLOG--> out_buffer --> VOUT (3 pF)
             |         ^                   ^  C_FF VLOG to SCAN  ^
  REFLINE <--+         | SEL[16:0]         |                     | TRIM[4:0]
  (pin, 10 ohm)        |                 bias (beta multiplier, start-up, keep-alive)
 CLK, RST_N, HOLD --> scan_sequencer (SystemVerilog, d_cosim) --> FRAME
```

The blocks are listed below. The schematics are the sources and are edited in xschem.

| Block | Source | Contents |
|---|---|---|
| `steer_slice` | xschem/steer_slice.sch | one position: nfet_01v8 switches to SCAN and REFLINE, make-before-break gates from a local delay |
| `steer_array` | xschem/steer_array.sch | 17 slices as the vector instance xslice[16:0], position 16 on ITRIM |
| `log_amp` | xschem/log_amp.sch | class-AB single-stage OTA with a pfet_01v8_lvt input pair and resistive local common-mode feedback, pfet_01v8_lvt feedback device (W/L 1000) in its own n-well, C_FF on cap_mim_m3_1 |
| `scan_core` | xschem/scan_core.sch, layout/scan_core.tcl | `steer_array` and `log_amp`, the drawn cell |
| `out_buffer` | xschem/out_buffer.sch | two-stage Miller OTA follower into 3 pF on a pfet_01v8_lvt pair, 5-bit res_high_po level shift with force and sense tap trees, RC filters on its bias and shift-sink gates |
| `bias` | xschem/bias.sch | weak-inversion beta multiplier with cascodes and start-up, an RC filter on the gate of the sense-amplifier and buffer mirrors, keep-alive of 1.3 to 2.1 nA into position 16 |
| `poise` | spice/poise.spice | top level joining the three leaf cells |
| `scan_sequencer` | rtl/scan_sequencer.sv, flow/ | one-hot token over 17 positions, reload, synchronised reset release and HOLD, routed on sky130_fd_sc_hd |
| `poise` model | model/poise.va | Verilog-A model of the macro, compiled by OpenVAF, fitted to the transistors at each corner by the model bench |

The sense amplifier is a current-mirror OTA whose two nfet loads share their gate through two resistors, RX and RY, from the pair's drains X and Y. The resistors hold the loads' gate at the common mode, so a difference current of the pair swings X and Y by up to 0.25 V. The output devices MOX and MOY, three times the loads, take their gates from X and Y, and MOY reaches VLOG through the pfet mirror MPD and MPO. At rest they carry three times the half tail, which sets the small-signal transconductance and so the loop margins. On an edge the swing of X or Y raises the current of one output device with the square of its gate drive, to about three times its rest value, while the other turns off. This form was chosen because its tail is fixed, so the tail can take its current from a filtered bias line with no adaptive path around the filter, and because it keeps the pfet input pair of a single-stage OTA at a 1.62 V supply. The pair's n-well is on VDD, because on the tail the low-threshold pair left its drains too little room above the loads at ff_hot. The picture below is rendered from xschem/log_amp.sch by xschem and rsvg-convert.

![log_amp schematic](doc/log_amp_schematic.png)

The datasheet is doc/datasheet.rst. The model and its fit are described in doc/model.rst, and the multi-frame records of the model in doc/records.rst.

## 2 Layout

`scan_core` is drawn by layout/scan_core.tcl with Magic's device generators and is built into build/layout by `make layout`. Every device size is in the table at the top of the script. The 17 slices sit in a row under the SCAN bus (metal 3, 0.5 um wide), with the VDD, REFLINE and VSS rails below them, so no select line crosses SCAN and REFLINE is metal only. The sense amplifier lies to the right of the slices, beside the feedback device's n-well and away from the bus. The feedback device has its own n-well tapped to SCAN inside a VSS guard ring, with C_FF above it (top plate on SCAN) and the common-mode resistors RX and RY below it as res_high_po snakes. The input pair is common-centroid over four columns, each with shorted dummies at both ends, and SCAN reaches its gates on metal 4 from the feedback device's source bar. The loads sit between their output copies, also with shorted dummies at both ends, the tail fingers surround the bias diode, and C_C, four MIM units in parallel because the kit's cell stops at 30 um, lies over the output devices and the tail with no metal 3 under it. Nets shared between the columns cross on metal 3 in a band above the rails. The picture below is rendered from the GDS by scripts/render_layout.py (`make doc/scan_core_layout.png`).

![scan_core layout](doc/scan_core_layout.png)

The figures of the drawn core are listed below, from `signoff run signoff/core.toml` on commit 61037eb (SIGNOFF PASS), with the sense OTA's sizes of commit 8f3eccd. SCAN's capacitance was summed from the extracted netlist of that run.

| Figure | Value |
|---|---|
| Area | 20,946 um2 |
| DRC errors, Magic full rules and KLayout deck | 0 |
| LVS | match |
| SCAN extracted capacitance | 173 fF (126 fF to VSS, 23 fF to VLOG) |
| Sense-loop margin on the core alone, position 8 at 20 nA, OTA current from `bias` (at least 50 deg) | 76.8 deg tt, 77.6 deg ss_hot, 79.8 deg ff_hot |
| Both switch gates of slice 8 below 1.4 V on a select edge | 0 ns at every corner |

SCAN's extracted capacitance is held at 176 fF or less (the POISE architecture, section 13.4). The feedback device's n-well carries 43 fF of it and the pair's gates with their metal-4 link 12 fF, each found by extracting a copy with that part disconnected. The budget of the POISE architecture, section 4, gave the scan line wiring 20 fF and counted the n-well with the device.

The sequencer is routed by the stock OpenROAD flow on sky130hd (`make flow`, flow/config.mk and flow/constraint.sdc, run under build/flow), with CLK constrained at 100 ns, 20 ns port delays, a 5 % derate and the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners of sky130_fd_sc_hd. In the CI run of section 3 the routed block is 57.2 by 57.2 um (3,276 um2) and holds 118 cells (21 flip-flops, 68 logic cells, 25 buffers and 4 clock-tree cells), not counting 31 tap cells and the fill. Its figures are in section 3. It is not drawn into the macro's layout, its GDS stays in build/, and it has no LVS, because the flow's own LVS step fails as installed.

## 3 Results

The table below holds every row of the specification, and the project's own rows, with its figure at each corner. The figures come from `.ci/run` on a clean clone of commit 4bf2cb2 with an empty HOME and CI=true, run on 2026-12-20 on 8 cores in 1351 s (22.5 minutes of wall time). Its verdicts were SIGNOFF PASS for signoff/core.toml and SIGNOFF PASS for signoff/poise.toml, and signoff/pending is empty. Commits after 4bf2cb2 change only the README and the datasheet. In every whole-circuit bench `scan_core` is the netlist extracted from its layout (capacitance only), and `out_buffer` and `bias` are schematics with junction areas. The sign-off command's own table words every row as met "on the schematic", although its run folders hold the extracted core.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status | Source |
|---|---|---|---|---|---|---|---|
| Settling, 5 uA to 20 nA and back, to 3 mV (us) | at most 12 | 4.23 | 4.38 | 5.09 | 4.08 | met | extracted core |
| Settling, stretch (us) | at most 8 | 4.23 | 4.38 | 5.09 | 4.08 | met | extracted core |
| Log conformity, 20 nA to 5 uA (mV) | at most 6 | 3.09 | 3.67 | 2.84 | 2.86 | met | extracted core |
| Crosstalk at 85 C, scanned, 12 us into the slot (mV) | at most 4 | below 0.001 | | below 0.001 | below 0.001 | met | extracted core |
| Crosstalk, stretch (mV) | at most 2 | below 0.001 | | below 0.001 | below 0.001 | met | extracted core |
| Output at 100 nA after trim, 27 C, 1.62 and 1.98 V, 8 mismatch samples (mV) | at most 8 | 5.35 | 5.18 | | 4.65 | met | extracted core |
| Output at 100 nA before trim, same runs (mV) | printed | -23.9 to 25.0 | -124.7 to -77.1 | | 77.6 to 127.9 | printed | extracted core |
| Supply current while scanning (uA) | at most 120 | 19.6 | | | | met | extracted core |
| Sense-loop phase margin at 20 nA (deg) | at least 50 | 74.3 | 67.4 | 76.1 | 80.0 | met | extracted core |
| Sense-loop phase margin at 5 uA (deg) | at least 50 | 66.7 | 71.6 | 65.1 | 61.2 | met | extracted core |
| Buffer phase margin into 3 pF (deg) | at least 55 | 86.1 | 86.0 | 88.3 | 83.4 | met | schematic |
| Bias start-up after a supply ramp (us) | at most 20 | 0.74 | 2.28 | 1.30 | 0.00 | met | schematic |
| Scanned frame against held pixels, typical (mV) | at most 3 | below 0.001 | | | | met | extracted core |
| Scanned frame against held pixels (mV) | at most 3 | below 0.001 | below 0.001 | 0.005 | below 0.001 | met | extracted core |
| Model against transistors, static sweep (mV) | at most 8 | 0.034 | | | | met | model and extracted core |
| Model against transistors, settle sequence and frame, 1 to 12 us into each slot (mV), project row and goal | at most 40 | 22.8 | | | | met | model and extracted core |
| Noise of one sample at 20 nA (% of the current), project row | printed | 1.89 | | 1.73 | | printed | extracted core, .noise |
| Noise of one sample at 100 nA (% of the current), project row | printed | 1.77 | | 1.62 | | printed | extracted core, .noise |
| Noise of one sample at 5 uA (% of the current), project row | printed | 1.37 | | 1.31 | | printed | extracted core, .noise |
| Noise at 20 nA against its shot-noise floor, project row and goal | at least 1 | 4.80 | | 4.98 | | met | extracted core, .noise |
| Sequencer bench, failed checks | 0 | 0 | | | | met | RTL |
| Sequencer outputs unknown or wrong during and after reset | 0 | 0 | | | | met | RTL and gates |
| Routed sequencer, routing, antenna and DRC violations | 0 | 0 | | | | met | routed layout |
| Setup slack of the sequencer, slow and fast corners, 5 % derate (ns) | at least 0 | 77.15 | | | | met | routed layout |
| Hold slack of the sequencer, slow and fast corners, 5 % derate (ns) | at least 0 | 0.123 | | | | met | routed layout |

The settle bench also prints the excursions of both steps, listed below from the same run. They are printed figures, not rows.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Up step, SCAN peak (V) | 0.95 | 0.83 | 0.89 | 0.97 |
| Up step, new pixel node peak (V) | 0.98 | 2.10 | 1.84 | 0.98 |
| Up step, VOUT against its final direction (mV) | 89.9 | 65.4 | 85.1 | 108.2 |
| Down step, SCAN lowest (V) | 0.462 | 0.470 | 0.447 | 0.452 |
| Down step, new pixel node lowest (V) | 0.462 | 0.470 | 0.447 | 0.452 |
| Down step, VOUT against its final direction (mV) | 44.4 | 42.6 | 50.7 | 49.4 |
| Down step, VOUT past its final value (mV) | 109.1 | 121.0 | 114.3 | 87.6 |

The noise is an estimate from ngspice's .noise at a held position, integrated from 0.1 Hz to 1 GHz (at least ten times the loop's -3 dB point) with the photocurrent's shot noise added, because ngspice has no periodic noise analysis and its devices are silent in transient. One sample at 20 nA carries 0.70 mV rms at tt, against a VOUT step of 0.37 mV for a 1 % change in current. The mean of 30 frames carries 0.17 mV rms (0.46 % of the current). The datasheet, section 9, gives the method and the largest contributors.

The six planted faults were caught in the same run. With the select polarity swapped in the slice schematic and in the drawn slice, crosstalk read 286.3 to 288.8 mV. With the start-up device of the bias disconnected, start-up read 30 us, the whole window, at every corner. With the feedback device's n-well tapped to VDD in the layout, LVS failed. With the feedback device placed as pfet_01v8 in the schematic and the layout alike, the model bench read 32.3 mV against the transistors (LVS still matched). With the reload of a register that is not one-hot removed, the sequencer bench read 1,970 failed checks. With the token register's asynchronous reset removed, the reset test read 8,513 unknown or wrong outputs.

The crossed corners (process against supply, temperature and the passives) and 30 mismatch samples of the trim and of both amplifier offsets are recorded in doc/corners.rst. No block missed a row at a crossing. Over 180 trim runs the trimmed output is at most 5.35 mV. The multi-frame records of the model (`make records`, commit aa37540) recovered every pixel's 1 % modulation within 0.0012 % of its input at tt and ss_hot, and the largest leak of another pixel's modulation was 0.0017 % of it, at the numerical floor of the run.

## 4 Use

The commands are listed below.

| Command | Action |
|---|---|
| `make demo` | scans one frame at the typical corner, prints each position's current, scanned and static output, and plots the frame into build/demo_frame.png |
| `make test` | builds the netlists, the layout and the co-simulation library, runs the unit tests, and runs `signoff run` on each configuration in signoff/ |
| `make crossings` | runs the loop, logfit, buffer and startup benches at eight crossed corners (about 20 CPU minutes) |
| `make mismatch` | runs the production trim and the offset bench with 30 mismatch samples at tt, ss_cold and ff_hot (about 90 CPU minutes) |
| `make layout` | draws `scan_core` into build/layout/scan_core.gds |
| `make records` | fits the model at tt and ss_hot and runs ten seconds of frames on it at each corner (about 100 CPU minutes) |
| `make plots` | draws the datasheet's curves into doc/ from the run folders named by PLOT_RUNS |
| `make reset-test` | synthesises the sequencer onto sky130_fd_sc_hd and runs the reset test on the RTL and on the gates |
| `make flow` | routes the sequencer with the OpenROAD flow under build/flow and prints its violations and slacks (about 3 CPU minutes) |

The sweeps run on two ngspice processes unless SWEEP_JOBS is given.

The project needs the sign-off command `signoff`, which judges every row of the specification against the benches, and DRC, LVS and extraction of the drawn core. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending. It also needs ngspice with d_cosim and OSDI, OpenVAF, xschem, Magic, netgen, KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with pytest and matplotlib, and the SKY130 kit under `$PDK_ROOT`.

## 5 Departures from the specification

- The feedback element is pfet_01v8_lvt, not pfet_01v8. With its source and well tied, pfet_01v8 needs 0.46 to 1.00 V of source-gate voltage between 20 nA and 5 uA over corners, which would put VLOG below ground at any line voltage that an nfet_01v8 switch passes at 1.62 V. The low-threshold device has the same oxide, well and connection.
- The sense OTA runs about twenty times faster than the input pole at 20 nA, not near it. A capacitor C_FF from VLOG to SCAN adds a zero to the loop's feedback factor, so the fast OTA keeps more than 60 degrees of margin, and a 5 uA to 20 nA step settles with the time constant C_FF/g_s. With the OTA near the input pole the same step took 10 to 13 us at ss_hot by hand calculation, against the 12 us limit.
- The model's lag is carried by two internal nodes on fixed capacitances (SCAN and VLOG, with the feedback device's EKV law and a tanh amplifier) and not by a single capacitance discharged by a conductance C / tau(I), as the POISE architecture, section 9, plans it. The extracted core passes its final value by about 110 mV at 1 us on a 5 uA to 20 nA step, which a single lag cannot follow: fitted to the small steps it missed the settle sequence by 179 mV, and by less with tau halved, so no bound could tell a model with tau halved (design failures, note 9.1). For small steps the two-node lag reduces to the planned one, and tau(I) is still fitted from small steps at five currents and both large steps.
- The trim range is -149 to +139 mV about code 16 in steps of 9.3 mV. The specification asks for at least plus or minus 120 mV, which is met. The plus or minus 140 mV in steps of at most 9 mV of the POISE architecture, section 5, is not met: the step had to grow from 7.8 mV to reach 120 mV upwards, since only 15 steps lie above code 16.

## 6 Open points

- On a 20 nA to 5 uA step SCAN rises to 0.83 to 0.97 V for a few hundred ns, because the sense OTA can sink only its 0.5 uA tail while C_FF lifts VLOG with SCAN. At ss and 1.62 V the raised SCAN starves the scan switch, so the new pixel's node rises past VDD (2.10 V at ss_cold) and the photodiode is briefly forward-biased. Settling is not affected, because the up step settles in under 1 us. A larger OTA tail cost too much loop margin, and a class-AB OTA output is not built (design failures, notes 1.8 and 5.4).
- On a 5 uA to 20 nA step SCAN and the new pixel's node dip to 0.45 to 0.47 V, and VOUT first moves 43 to 51 mV against its final direction and then passes its final value by 88 to 121 mV. The tail of that overshoot sets the settling figure.
- The sequencer in d_cosim drives every select line low until the first clock edge, so in the scanned benches the first slot after reset starts with VLOG at its upper limit (VOUT 1.59 V 12 us into that slot at 20 nA, tt). The model does not carry that limit, and its dynamic comparison leaves the first slot of each run out (design failures, note 9.5).
- One sample at 20 nA carries about twice the VOUT step of a 1 % change in current as noise, so a 1 % pulse must be read from the mean of several frames.
- The sense OTA's offset has a sigma of 13 to 16 mV and is the largest part of the spread before trim, which leaves 9.5 mV of trim range above the lowest ss_cold sample of 30.

## 7 Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| layout/ | the Magic script of `scan_core` |
| spice/ | the top level |
| rtl/, tb/ | the sequencer, its d_cosim wrapper, its self-checking testbench and its reset test |
| flow/ | the OpenROAD flow settings, constraints, pin order and timing report of the sequencer |
| model/ | the Verilog-A model |
| bench/ | ngspice testbenches, the pixel model and the bench fixtures |
| scripts/ | bench measurements, the noise estimate, the model fit, the records, the flow's report reader, the demonstration, the curves and the layout picture, the production trim script, and the sequencer's make rules |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| sweeps/ | configurations of the crossed-corner and mismatch sweeps, outside CI |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | datasheet with its curves, design review, design failures, model, records, corner and mismatch records, layout picture |
