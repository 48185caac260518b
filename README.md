# POISE

POISE is a hard macro on SKY130 that scans a column of sixteen photodiode pixels, and a seventeenth trim position, onto one logarithmic output for a wearable pulse-oximetry chip. It works by current-mode scanning at virtual ground. Every pixel sources its photocurrent into one of two wires held at 0.60 V: the selected pixel into the scan line, which a logarithmic current-sense amplifier holds at virtual ground, and the other sixteen positions into the reference line, which a pin holds. No photodiode changes voltage when it is selected, so each pixel settles against the feedback device's conductance and not by recharging a column. The technique is that of Mead and Delbrück, "Scanners for Visualizing Activity of Analog VLSI Circuitry", sections 2.4 and 4.2.

## 1 Block diagram

```
 PIX[15:0] --+                                      VREF (pin, 10 ohm)
 ITRIM ------+--> steer_array --SCAN--> log_amp --VLOG--> out_buffer --> VOUT (3 pF)
             |         ^                   ^  C_FF VLOG to SCAN  ^
  REFLINE <--+         | SEL[16:0]         |                     | TRIM[4:0]
  (pin, 10 ohm)        |                 bias (beta multiplier, start-up, keep-alive)
 CLK, RST_N, HOLD --> scan_sequencer (SystemVerilog, d_cosim) --> FRAME
```

The blocks are listed below.

| Block | Source | Contents |
|---|---|---|
| `steer_array` | xschem/steer_array.sch | 17 nfet_01v8 switch pairs to SCAN and REFLINE, make-before-break from a local delay |
| `log_amp` | xschem/log_amp.sch | pfet-input single-stage OTA, pfet_01v8_lvt feedback device in its own n-well, C_FF on cap_mim_m3_1 |
| `scan_core` | xschem/scan_core.sch | `steer_array` and `log_amp` with wire estimates, the cell to be drawn |
| `out_buffer` | xschem/out_buffer.sch | two-stage Miller OTA follower into 3 pF, 5-bit res_high_po level shift with force and sense tap trees |
| `bias` | xschem/bias.sch | weak-inversion beta multiplier with cascodes and start-up, keep-alive of 1 to 2 nA into position 16 |
| `poise` | spice/poise.spice | top level joining the three leaf cells |
| `scan_sequencer` | rtl/scan_sequencer.sv | one-hot token over 17 positions, reload, synchronised reset release and HOLD |

The schematics are the sources and are edited in xschem.

## 2 Results

The table below holds every row of the specification with its figure at each corner. The figures come from `make test` (`signoff run signoff/poise.toml`) on commit 06cb1cd, run on 2026-12-19 on 8 cores in 13 minutes, and all of them are simulated on the schematic netlists (junction areas and estimated wire loads, no extraction yet). The verdict of that run was SIGNOFF OPEN: every row that is built is met, and the rows of parts not yet built stand in signoff/pending.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status | Source |
|---|---|---|---|---|---|---|---|
| Settling, 5 uA to 20 nA and back, to 3 mV (us) | at most 12 | 2.80 | 2.99 | 3.45 | 2.64 | met | schematic |
| Settling, stretch (us) | at most 8 | 2.80 | 2.99 | 3.45 | 2.64 | met | schematic |
| Log conformity, 20 nA to 5 uA (mV) | at most 6 | 4.34 | 5.12 | 3.94 | 3.99 | met | schematic |
| Crosstalk at 85 C (mV) | at most 4 | below 0.001 | | below 0.001 | below 0.001 | met | schematic |
| Crosstalk, stretch (mV) | at most 2 | below 0.001 | | below 0.001 | below 0.001 | met | schematic |
| Output at 100 nA after trim, 27 C, 1.62 and 1.98 V, 8 mismatch samples (mV) | at most 8 | 2.71 | 3.99 | | 6.85 | met | schematic |
| Output at 100 nA before trim, same runs (mV) | printed | -14.5 to 32.6 | -113.2 to -66.7 | | 84.8 to 132.7 | printed | schematic |
| Supply current while scanning (uA) | at most 120 | 19.6 | | | | met | schematic |
| Sense-loop phase margin at 20 nA (deg) | at least 50 | 72.2 | 65.7 | 74.3 | 77.4 | met | schematic |
| Sense-loop phase margin at 5 uA (deg) | at least 50 | 70.5 | 74.0 | 69.8 | 66.7 | met | schematic |
| Buffer phase margin into 3 pF (deg) | at least 55 | 61.8 | 62.7 | 63.3 | 58.5 | met | schematic |
| Bias start-up after a supply ramp (us) | at most 20 | 0.36 | 1.65 | 2.21 | 0.00 | met | schematic |
| Scanned frame against held pixels, typical (mV) | at most 3 | below 0.001 | | | | met | schematic |
| Scanned frame against held pixels (mV) | at most 3 | below 0.001 | below 0.001 | below 0.001 | below 0.001 | met | schematic |
| Model against transistors (mV) | at most 8 | | | | | pending, model not built | model |
| Sequencer bench, failed checks | 0 | 0 | | | | met | RTL |
| Sequencer outputs unknown after reset | 0 | | | | | pending, reset test not built | RTL |
| Routed sequencer violations | 0 | | | | | pending, flow not built | layout |
| Setup and hold slack of the sequencer (ns) | at least 0 | | | | | pending, flow not built | layout |

The extracted rows (settling, log conformity and crosstalk after layout) wait for the drawing of `scan_core`. The frame error is far below the limit because every slot has settled to well under 1 uV by its 12 us reading. The trim search holds the output within 4.5 mV at 1.8 V, and the rest of the trimmed error is the supply change to 1.62 or 1.98 V with mismatch. A bias with its start-up device disconnected and a steering array with its select polarity swapped are planted as faults, and the run caught both: the faulted bias read 30 us, the whole window, at every corner, and the faulted array 305.8 to 308.6 mV of crosstalk.

## 3 Use

Two commands are provided.

| Command | Action |
|---|---|
| `make demo` | scans one frame at the typical corner and prints each pixel's output |
| `make test` | builds the netlists and the co-simulation library, runs the unit tests, and runs `signoff run` on each configuration in signoff/ |

The project needs the sign-off command `signoff`, which judges every row of the specification against the benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending. It also needs ngspice with d_cosim, xschem, Verilator, Icarus Verilog, Python 3 with pytest, and the SKY130 kit under `$PDK_ROOT`.

## 4 Departures from the specification

- The feedback element is pfet_01v8_lvt, not pfet_01v8. With its source and well tied, pfet_01v8 needs 0.46 to 1.00 V of source-gate voltage between 20 nA and 5 uA over corners, which would put VLOG below ground at any line voltage that an nfet_01v8 switch passes at 1.62 V. The low-threshold device has the same oxide, well and connection.
- The sense OTA runs about twenty times faster than the input pole at 20 nA, not near it. A capacitor C_FF from VLOG to SCAN adds a zero to the loop's feedback factor, so the fast OTA keeps more than 65 degrees of margin, and a 5 uA to 20 nA step settles with the time constant C_FF/g_s. With the OTA near the input pole the same step took 10 to 13 us at ss_hot by hand calculation, against the 12 us limit.
- The trim range is -143 to +134 mV about code 16 in 8.93 mV steps. The specification asks for at least plus or minus 120 mV, which is met. The plus or minus 140 mV in steps of at most 9 mV of the POISE architecture, section 5, cannot be met upwards, since only 15 steps lie above code 16.

## 5 Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | the top level |
| rtl/, tb/ | the sequencer, its d_cosim wrapper and its self-checking testbench |
| bench/ | ngspice testbenches, the pixel model and the bench fixtures |
| scripts/ | bench measurements, the production trim script, and the sequencer's make rules |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | design review and design failures |
