# POISE

POISE is a hard macro on SKY130 that scans a column of sixteen photodiode pixels, and a seventeenth trim position, onto one logarithmic output for a wearable pulse-oximetry chip. It works by current-mode scanning at virtual ground. Every pixel sources its photocurrent into one of two wires held at 0.60 V: the selected pixel into the scan line, which a logarithmic current-sense amplifier holds at virtual ground, and the other sixteen positions into the reference line, which a pin holds. No photodiode changes voltage when it is selected, apart from a lift of up to 0.23 V for a few hundred ns on a bright step (section 3), so each pixel settles against the feedback device's conductance and not by recharging a column. The technique is that of Mead and Delbrück, "Scanners for Visualizing Activity of Analog VLSI Circuitry", sections 2.4 and 4.2.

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
| VOUT | analog out | 0.49 to 1.29 V over corners, before trim | logarithmic output, 0.9 V at 100 nA and 27 C after trim, falls with current |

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

The sequencer is routed by the stock OpenROAD flow on sky130hd (`make flow`, flow/config.mk and flow/constraint.sdc, run under build/flow), with CLK constrained at 100 ns, 20 ns port delays, a 5 % derate and the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners of sky130_fd_sc_hd. In run T1 of section 3 the routed block's die is 2,969.2 um2 and holds 116 cells, not counting tap cells and the fill. Its figures are in section 3. It is not drawn into the macro's layout, its GDS stays in build/, and it has no LVS, because the flow's own LVS step fails as installed.

## 3 Results

The table below holds every row of the specification and the project's own rows and goals, with the figure at each corner. The figures come from run T1, `make test` in the work tree at commit fa31d0c on 2026-12-20 (the unit tests, then `signoff run` on signoff/core.toml and on signoff/poise.toml). In T1 core.toml read SIGNOFF PASS. In poise.toml every locked row was met at every corner, but its spec check read FAIL on the crosstalk row, because a figure of 0.03 mV against a 4 mV limit is taken for one that lost its prefix. Commit 3885cc0 lists that figure as printed, with no change to a circuit or a bench. Four goals are missed and stand in signoff/pending. `.ci/run` on a clean clone of commit 65f2c75 with an empty HOME and CI=true then exited 0 in 1,911 s on 8 cores (CI time 1,908 s, a little over the aim of 30 minutes): 204 unit tests passed, core.toml read SIGNOFF PASS, and poise.toml read SIGNOFF OPEN with 17 of 17 rows met, faults 5 of 5 (6 of 6 with core.toml's), goals 10 of 14 and the other four open in signoff/pending, with every figure equal to run T1's. Run K1, `.ci/run` on a clean clone of commit 6a051e0 with an empty HOME, exited 0 with a CI time of 2,313 s on 8 cores, over the aim of 30 minutes: 205 unit tests passed, core.toml read SIGNOFF PASS, and poise.toml read SIGNOFF OPEN with 17 of 17 rows met, faults 6 of 6 and goals 10 of 14. That commit holds SEL0 high at the operating point of the scanned benches, so that the model's dynamic comparison counts the first slot (design failures, note 9.5), and redraws the schematics of `bias`, `out_buffer`, the steering slice and array and `scan_core` with wires, to the same netlists. Every figure of K1 equals run T1's to the digits printed here, except the 200 kHz frame and the two trim rows, which the table gives from K1. The redrawn schematics list their devices in another order, and the kit draws mismatch in netlist order, so the trim row's 8 samples are other draws than in T1 (design failures, note 11.18). Run K2, the same on commit 58ac56f, which adds the K1 records to the documents and puts a docstring on one line, exited 0 with a CI time of 1,821 s, the same verdicts and every figure equal to K1's. The lock check reads N/A in a clone that has no shared folder beside it, and PASS in K1, which had. Commits after 58ac56f change only the README and the datasheet. In every whole-circuit bench `scan_core` is the netlist extracted from its layout (capacitance only), and `out_buffer` and `bias` are schematics with junction areas. The sign-off command's own table words every row as met "on the schematic", although its run folders hold the extracted core.

| Row | Limit or goal | tt | ss_cold | ss_hot | ff_hot | Status | Source |
|---|---|---|---|---|---|---|---|
| Settling, 5 uA to 20 nA and back, to 3 mV (us) | at most 12, stretch 8, goal 3.5 | 2.29 | 2.55 | 3.15 | 2.55 | met | extracted core |
| Log conformity, 20 nA to 5 uA (mV) | at most 6, goal 4.5 | 3.20 | 3.66 | 3.07 | 2.90 | met | extracted core |
| Crosstalk at 85 C, scanned, 12 us into the slot (mV) | at most 4, stretch 2 | 0.024 | | 0.029 | 0.015 | met | extracted core |
| Output at 100 nA after trim, 27 C, 1.62 and 1.98 V, 8 mismatch samples (mV), run K1 | at most 8 | 4.64 | 6.05 | | 5.85 | met | extracted core |
| Output at 100 nA before trim, same runs (mV), run K1 | printed | -8.0 to 21.8 | -109.7 to -79.7 | | 93.7 to 123.7 | printed | extracted core |
| Supply current while scanning (uA) | at most 120, goal 60 | 30.7 | | | | met | extracted core |
| Sense-loop phase margin at 20 nA (deg) | at least 50, goal 62.5 | 76.8 | 74.8 | 77.6 | 79.7 | met | extracted core |
| Sense-loop phase margin at 5 uA (deg) | at least 50, goal 62.5 | 63.6 | 69.8 | 66.1 | 65.3 | met | extracted core |
| Buffer phase margin into 3 pF (deg) | at least 55 | 87.6 | 90.8 | 87.4 | 81.9 | met | schematic |
| Bias start-up after a supply ramp, on the filtered IBUF line (us) | at most 20 | 10.2 | 13.3 | 11.6 | 7.5 | met | schematic |
| Scanned frame against held pixels (mV) | at most 3 | 0.022 | 0.041 | 0.031 | 0.015 | met | extracted core |
| Scanned frame at 200 kHz, 4.5 us into each 5 us slot (mV), run K1 | goal 3 | 0.30 | 0.44 | 0.84 | 0.66 | met | extracted core |
| SCAN peak over both steps (V) | goal 0.80 | 0.769 | 0.753 | 0.791 | 0.783 | met | extracted core |
| Up step, room under the new pixel node's bound (mV) | goal at least 0 | 46.3 | -2.1 | 11.1 | 48.1 | missed at ss_cold | extracted core |
| Down step, SCAN lowest (V) | goal 0.40 | 0.537 | 0.538 | 0.525 | 0.530 | met | extracted core |
| Down step, VOUT past its final value (mV) | goal 20 | 24.5 | 36.4 | 35.8 | 25.5 | missed | extracted core |
| Supply rejection at VOUT, worst of 10 Hz to 10 kHz, 20 nA (dB) | goal 50 | 38.9 | 39.4 | 32.9 | 37.4 | missed | extracted core |
| Model against transistors, static sweep (mV) | at most 8 | 0.033 | | | | met | model and extracted core |
| Model against transistors, settle sequence and frame, 1 to 12 us into each slot (mV), project row and goal | at most 40 | 13.5 | | | | met | model and extracted core |
| Noise of one sample at 20 nA (% of the current), project row | printed | 1.04 | | 1.04 | | printed | extracted core, .noise |
| Noise of one sample at 100 nA (% of the current), project row | printed | 0.98 | | 0.96 | | printed | extracted core, .noise |
| Noise of one sample at 5 uA (% of the current), project row | printed | 0.75 | | 0.74 | | printed | extracted core, .noise |
| Noise at 20 nA against its shot-noise floor, project row and goal | at least 1, goal at most 2.0 | 2.80 | | 3.12 | | goal missed | extracted core, .noise |
| Sequencer bench, failed checks | 0 | 0 | | | | met | RTL |
| Sequencer outputs unknown or wrong during and after reset | 0 | 0 | | | | met | RTL and gates |
| Routed sequencer, routing, antenna and DRC violations | 0 | 0 | | | | met | routed layout |
| Setup slack of the sequencer, slow and fast corners, 5 % derate (ns) | at least 0 | 77.26 | | | | met | routed layout |
| Hold slack of the sequencer, slow and fast corners, 5 % derate (ns) | at least 0 | 0.139 | | | | met | routed layout |

The settle bench also prints the excursions of both steps, listed below from the same run, against the first sense amplifier (commit eeb10a6) in brackets.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| SCAN peak over both steps (V) | 0.769 (0.95) | 0.753 (0.83) | 0.791 (0.89) | 0.783 (0.97) |
| Up step, new pixel node peak (V) | 0.773 (0.98) | 0.805 (2.10) | 0.830 (1.84) | 0.785 (0.98) |
| Up step, VOUT against its final direction (mV) | 0.41 (89.9) | 0.44 (65.4) | 0.37 (85.1) | 0.49 (108.2) |
| Down step, SCAN lowest (V) | 0.537 (0.462) | 0.538 (0.470) | 0.525 (0.447) | 0.530 (0.452) |
| Down step, VOUT against its final direction (mV) | 0.21 (44.4) | 0.18 (42.6) | 0.25 (50.7) | 0.29 (49.4) |
| Down step, VOUT past its final value (mV) | 24.5 (109.1) | 36.4 (121.0) | 35.8 (114.3) | 25.5 (87.6) |
| Settling (us) | 2.29 (4.23) | 2.55 (4.38) | 3.15 (5.09) | 2.55 (4.08) |

The supply rejection at VOUT is listed below in dB, with position 8 at 20 nA, from the same run.

| Frequency | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 10 Hz | 41.7 | 41.7 | 33.7 | 39.5 |
| 1 kHz | 41.6 | 41.7 | 33.7 | 39.5 |
| 10 kHz | 38.9 | 39.4 | 32.9 | 37.4 |
| 100 kHz | 21.7 | 22.1 | 20.5 | 21.4 |
| 1 MHz | 15.8 | 17.0 | 18.0 | 16.2 |

The noise is an estimate from ngspice's .noise at a held position, integrated from 0.1 Hz to 1 GHz (at least ten times the loop's -3 dB point) with the photocurrent's shot noise added, because ngspice has no periodic noise analysis and its devices are silent in transient. One sample at 20 nA carries 0.389 mV rms at tt (0.697 mV with the first sense amplifier), against a VOUT step of 0.374 mV for a 1 % change in current, and the mean of 30 frames carries 0.095 mV rms. In a 0.5 to 5 Hz pulse band, after sampling once a frame, the noise is 44.6 uV rms (0.12 % of the current) at 20 nA and 43.4 uV rms (0.11 %) at 1 uA, at tt. The level-shift sink, its diode and its filter resistor give 45 % of the variance of one sample at 20 nA at tt. The sense amplifier's own devices gave 0.164 mV rms of it on the schematic (its design runs at commit 8f3eccd). The datasheet, section 9, gives the method and the largest contributors.

The six planted faults were caught, each on a copy of the project. With the select polarity swapped in the slice schematic and in the drawn slice, crosstalk read 294.8 to 299.8 mV (`signoff run signoff/poise.toml --only faults` at commit 3885cc0). With the start-up device of the bias disconnected, start-up read 30 us, the whole window, at every corner (same run). With the token register's asynchronous reset removed, the reset test read 396 unknown or wrong outputs (same run). With the feedback device's n-well tapped to VDD in the layout, LVS failed (run T1). With the feedback device placed as pfet_01v8 in the schematic and the layout alike, the model bench read 22.3 mV against the transistors at tt (`signoff sim signoff/poise.toml model --corner tt` on a patched copy of commit 62c6829), while the patched layout still matched its patched schematic (`signoff run signoff/core.toml --only lvs` on a patched copy of the redrawn core). With the reload of a register that is not one-hot removed, the sequencer bench read 1,970 failed checks (`make sequencer-bench` on a patched copy of commit 62c6829). In run T1 the reload patch did not apply to the sequencer's new reset, and under the feedback-flavour fault the model bench stopped, because the fit put clog at its 10 pF bound, which the model's own declaration then refused by rounding. Commit 62c6829 renews the reload patch and declares the model's loop parameters over ten times the fit's range.

The crossed corners (process against supply, temperature and the passives) and 30 mismatch samples of the trim and of both amplifier offsets are recorded in doc/corners.rst. Over nine crossings (`make crossings`, run C3 at commit 3885cc0), which now hold ff at 1.62 V and 85 C, no row was missed: the sense-loop margin at 5 uA read 63.4 deg at worst, log conformity 4.10 mV, the buffer margin 77.3 deg and start-up 12.1 us, and the buffer's first stage kept 0.256 V on its tail in the keep-alive slot at ff, 1.62 V, 85 C. Over 30 mismatch samples (`make mismatch`, run M4 at commit 3885cc0) the sense OTA's offset sigma read 3.28, 3.39 and 3.61 mV at tt, ss_cold and ff_hot (goal 5 mV, 14.1 to 15.5 mV with the first amplifier), the untrimmed sigma 7.0 to 7.3 mV, the trim reach beyond the untrimmed mean 22.6, 9.3 and 8.1 sigmas at 1.62 V (goal 4.5, 2.9 at ss_cold before), and the trimmed output at most 6.57 mV over 180 runs.

## 4 Use

The commands are listed below.

| Command | Action |
|---|---|
| `make demo` | scans one frame at the typical corner, prints each position's current, scanned and static output, and plots the frame into build/demo_frame.png |
| `make test` | builds the netlists, the layout and the co-simulation library, runs the unit tests, and runs `signoff run` on each configuration in signoff/ |
| `make crossings` | runs the loop, logfit, buffer and startup benches at nine crossed corners (about 50 CPU minutes) |
| `make mismatch` | runs the production trim and the offset bench with 30 mismatch samples at tt, ss_cold and ff_hot (about 215 CPU minutes) |
| `make layout` | draws `scan_core` into build/layout/scan_core.gds |
| `make records` | fits the model at tt and ss_hot and runs ten seconds of frames on it at each corner (about 100 CPU minutes) |
| `make plots` | draws the datasheet's curves into doc/ from the run folders named by PLOT_RUNS |
| `make reset-test` | synthesises the sequencer onto sky130_fd_sc_hd and runs the reset test on the RTL and on the gates |
| `make flow` | routes the sequencer with the OpenROAD flow under build/flow and prints its violations and slacks (about 3 CPU minutes) |

The sweeps run on two ngspice processes unless SWEEP_JOBS is given.

The project needs the sign-off command `signoff`, which judges every row of the specification against the benches, and DRC, LVS and extraction of the drawn core. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending. It also needs ngspice with d_cosim and OSDI, OpenVAF, xschem, Magic, netgen, KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with pytest and matplotlib, and the SKY130 kit under `$PDK_ROOT`.

## 5 Departures from the specification

- The feedback element is pfet_01v8_lvt, not pfet_01v8. With its source and well tied, pfet_01v8 needs 0.46 to 1.00 V of source-gate voltage between 20 nA and 5 uA over corners, which would put VLOG below ground at any line voltage that an nfet_01v8 switch passes at 1.62 V. The low-threshold device has the same oxide, well and connection.
- The sense OTA runs far faster than the input pole at 20 nA, not near it. A capacitor C_FF from VLOG to SCAN adds a zero to the loop's feedback factor, so the fast OTA keeps more than 60 degrees of margin at 20 nA and at 5 uA (run T1, section 3), and less between them on the extracted core. A 5 uA to 20 nA step settles with the time constant C_FF/g_s. With the OTA near the input pole the same step took 10 to 13 us at ss_hot by hand calculation, against the 12 us limit.
- The model's lag is carried by two internal nodes on fixed capacitances (SCAN and VLOG, with the feedback device's EKV law and a limited-sinh amplifier) and not by a single capacitance discharged by a conductance C / tau(I), as the POISE architecture, section 9, plans it. With the first sense amplifier the extracted core passed its final value by about 110 mV at 1 us on a 5 uA to 20 nA step, which a single lag cannot follow: fitted to the small steps it missed the settle sequence by 179 mV, and by less with tau halved, so no bound could tell a model with tau halved (design failures, note 9.1). For small steps the two-node lag reduces to the planned one, and tau(I) is still fitted from small steps at five currents and both large steps. On the records of run T1 the fit put the amplifier's expansion scale at its 10 V ceiling, where the limited sinh is the tanh of a class-A amplifier.
- The trim range is about -161 to +151 mV about code 16 in steps of 10.0 mV (run M4 at tt, doc/corners.rst). The specification asks for at least plus or minus 120 mV, which is met. The plus or minus 140 mV in steps of at most 9 mV of the POISE architecture, section 5, is not met: the step had to grow from 7.8 mV to reach 120 mV upwards, since only 15 steps lie above code 16, and it rose from 9.3 to 10.0 mV with the narrower shift-sink units and the new level-shift source.
- The sense OTA's output does not reach the ten times its rest current at a 100 mV error that the POISE architecture, section 13.3, names for a class-AB output. Its output copies follow the square of the 0.25 to 0.3 V swing of X and Y and reach about three times their rest current, and the OTA's 3.06 uA tail at tt (operating point on the schematic of commit 8f3eccd) lies 2 % above the planned 1.5 to 3 uA. The excursion goals are met except as signoff/pending lists.
- The level-shift source XM10 in `bias` has no filter of its own. A filter at its gate drew its charge from the core's N2 node and held start-up to 19.8 us at ss_cold (design failures, note 11.9), so the level-shift line is filtered once, at the gate of the shift sink in `out_buffer`. The filter on the gate of XM8 and XM9 has its corner near 100 kHz, above the planned 50 kHz, because a filter ahead of an exponential device needs 6.5 time constants to reach 2 % (note 11.10).

## 6 Open points

- Four goals are missed and stand in signoff/pending with their attempts: the down-step overshoot (24.5 to 36.4 mV against 20 mV), the pixel node at ss_cold (2.1 mV past its bound), the noise at 20 nA (2.80 and 3.12 times its floor against 2.0) and the supply rejection (32.9 to 39.4 dB against 50 dB). The shift sink's output conductance and the sense OTA's output branches set the rejection, and the level-shift sink, its diode and its filter set most of the noise (design failures, notes 11.6 to 11.8).
- The drawn core adds about 18 mV to the down-step overshoot at tt (6.5 mV on the schematic in the settle bench of note 11.6, 24.5 mV extracted in run T1) and about 0.9 us to settling (1.43 against 2.29 us).
- The trim fails the 8 mV limit at the kit's skewed fs corner, and for some mismatch samples at sf (datasheet, section 3.4).
- One sample at 20 nA carries about as much noise as the VOUT step of a 1 % change in current, so a 1 % pulse is read from the mean of several frames.
- The level shift (sigma 6.1 mV over 30 samples of run M4) is now the largest part of the spread before trim, and VOUT at 100 nA moves 7 to 10 mV/V with the supply, so a code searched at 1.8 V reads up to about 1.8 mV further off at 1.62 V and the trimmed output keeps 1.4 mV of its 8 mV limit (6.57 mV at worst).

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
