.. ==============================================================================
.. datasheet.rst
.. POISE scanned logarithmic photodiode readout
.. ==============================================================================

POISE datasheet
===============

1 Description
-------------

POISE is a hard macro on SKY130 that reads sixteen photodiode pixels and one
trim input, one position at a time, onto a single logarithmic voltage output.
It is built for a wearable pulse-oximetry chip, in which each pixel carries
20 nA to 5 uA of photocurrent and is read once a frame at a pixel rate of
50 kHz.

The readout uses current-mode scanning at virtual ground, the technique of
Mead and Delbrück, "Scanners for Visualizing Activity of Analog VLSI
Circuitry", sections 2.4 and 4.2. Every position sources its current into one
of two wires that are both held at 0.60 V. The selected position feeds the
scan line SCAN, which a logarithmic current-sense amplifier holds at VREF, and
the other sixteen feed the reference line REFLINE, which its pin holds. A
pixel therefore keeps its voltage when it is selected, and it settles against
the conductance of the feedback device instead of recharging a column. The
sense amplifier turns the current into the voltage VLOG across a pfet_01v8_lvt
in weak inversion, and a two-stage buffer adds a trimmed level shift and drives
VOUT into 3 pF. VOUT falls by a nearly constant step for each decade of
current, and the level shift is trimmed once so that VOUT is 0.9 V at 100 nA
and 27 C.

A one-hot sequencer passes the selection over the seventeen positions, one
position on each rising edge of CLK, and marks position 0 with FRAME. At
50 kHz a slot lasts 20 us and a frame 340 us.

The signal path is shown below.

::

    PIX[15:0] --+                                      VREF (pin, 10 ohm)
    ITRIM ------+--> steer_array --SCAN--> log_amp --VLOG--> out_buffer --> VOUT (3 pF)
                |         ^                   ^  C_FF VLOG to SCAN  ^
     REFLINE <--+         | SEL[16:0]         |                     | TRIM[4:0]
     (pin, 10 ohm)        |                 bias (beta multiplier, start-up, keep-alive)
    CLK, RST_N, HOLD --> scan_sequencer --> FRAME

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Contents
   * - `steer_array`
     - 17 steering slices. Each slice has two nfet_01v8 switches (W 4 um,
       L 0.15 um), one to SCAN and one to REFLINE, and gates with a local
       delay that make the new path before the old one breaks. Position 16
       is ITRIM.
   * - `log_amp`
     - Single-stage OTA with a pfet_01v8 input pair (tail 0.5 uA), the
       feedback device pfet_01v8_lvt (W/L 1000) in its own n-well with the
       well on SCAN, and C_FF on cap_mim_m3_1 from VLOG to SCAN.
   * - `scan_core`
     - `steer_array` and `log_amp`, the drawn cell.
   * - `out_buffer`
     - Two-stage Miller OTA follower into 3 pF with a 5-bit res_high_po level
       shift. The shift current leaves at the selected tap through a force
       tree, and the feedback input senses the tap through a tree that carries
       no current.
   * - `bias`
     - Weak-inversion beta multiplier on res_high_po with cascodes and
       start-up. It feeds the sense OTA, both buffer stages and the level
       shift, and sources a keep-alive of 1 to 2 nA into position 16.
   * - `scan_sequencer`
     - SystemVerilog one-hot token register with reload, synchronised reset
       release and synchronised HOLD.

2 Pins
------

The pins of the analog macro `poise` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 24 50

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, 0 V
     - one supply for the analog blocks and the select drivers
   * - PIX[15:0]
     - current in
     - held at VREF
     - pixel photocurrents, 20 nA to 5 uA, sourced into the pin
   * - ITRIM
     - current in
     - held at VREF
     - trim position 16, 100 nA during trim, open in the field
   * - VREF
     - analog in
     - 0.60 V through 10 ohm
     - reference of the sense amplifier
   * - REFLINE
     - analog
     - 0.60 V through 10 ohm
     - reference line, returns up to 80 uA from the unselected positions
   * - SEL[16:0]
     - digital in
     - VSS or VDD
     - position k on SCAN while SELk is high, exactly one high at a time
   * - TRIM[4:0]
     - digital in
     - VSS or VDD
     - level-shift code, 16 is mid-scale
   * - VOUT
     - analog out
     - 0.9 V at 100 nA and 27 C after trim
     - logarithmic output into 3 pF, falls with current (section 3.2)

The pins of the sequencer are listed below. Its SEL[16:0] drive the select
pins of `poise`.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - pixel clock, 50 kHz in operation; the token moves on each rising edge
   * - RST_N
     - in
     - reset, active low, asserted asynchronously and released through a
       two-flop synchroniser
   * - HOLD
     - in
     - stops the token on its position, through a two-flop synchroniser
   * - SEL[16:0]
     - out
     - one-hot selection, position 0 after reset
   * - FRAME
     - out
     - high while position 0 is selected

3 Electrical characteristics
----------------------------

3.1 Conditions and runs
~~~~~~~~~~~~~~~~~~~~~~~

POISE is characterised at the four corners listed below, which span the supply
range of 1.62 to 1.98 V and the temperature range of -20 to 85 C. Typical
values are at tt. Minimum and maximum values are taken over the corners that
the figure was simulated at, which are named where they are fewer than four.
Unless a row says otherwise, VREF and REFLINE are held at 0.60 V through
10 ohm, VOUT drives 3 pF, TRIM is at code 16 and ITRIM is open with 1 pF of
pad.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -20
     - high
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low

Every figure is a simulation and names its source. "Extracted" means a
whole-circuit testbench in which `scan_core` is the netlist extracted from its
layout (capacitance only) and `out_buffer` and `bias` are schematics with
junction areas. "Schematic" means a testbench of schematics only, "model" the
Verilog-A model, "RTL" the sequencer's source, "gates" its netlist mapped by
Yosys onto sky130_fd_sc_hd and "layout" the routed sequencer. The sign-off command words the extracted rows in its own tables as
met on the schematic, although its run folders hold the extracted core.

The runs behind the figures are listed below. CPU time is the user and
system time of the command. Commits 01c4ac2 to 72b4f83, and commit 4bf2cb2
of run CI, hold the same circuits as commit 5dc8fa1. Their testbenches differ
from it in the settle testbench, which also prints the down-step figures, in
the core testbench, which takes the sense OTA current from the bias block, and
in the new noise testbench. Run CI read the same figures as the CI run of
commit 5dc8fa1 for every row of signoff/poise.toml that both ran.

.. csv-table::
   :header: "Run", "Command", "Corners", "Commit", "CPU time"
   :widths: 6, 54, 20, 10, 10

   CI, "`.ci/run` on a clean clone with an empty HOME, `signoff run` on signoff/poise.toml and signoff/core.toml", "all rows", 4bf2cb2, "1351 s wall on 8 cores"
   S1, "`signoff sim signoff/poise.toml settle --corner tt,ss_hot`", "tt, ss_hot", 01c4ac2, 215 s
   S2, "`signoff sim signoff/poise.toml settle --corner ss_cold,ff_hot`", "ss_cold, ff_hot", af235f1, 261 s
   L1, "`signoff sim signoff/poise.toml logfit --corner tt,ss_cold,ss_hot,ff_hot`", "all four", af235f1, 308 s
   P1, "`signoff sim signoff/poise.toml loop --corner tt,ss_cold,ss_hot,ff_hot`", "all four", af235f1, 102 s
   N1, "`signoff sim signoff/poise.toml noise --corner tt,ss_hot`", "tt, ss_hot", af235f1, 54 s
   F1, "`signoff sim signoff/poise.toml frame --corner tt`", tt, af235f1, 244 s
   B1, "`signoff sim signoff/poise.toml buffer startup --corner tt,ss_cold,ss_hot,ff_hot`", "all four", 17accd6, 418 s
   X1, "`signoff sim signoff/poise.toml crosstalk --corner tt,ss_hot,ff_hot --at temp=85`", "tt, ss_hot, ff_hot at 85 C", 17accd6, 179 s
   F2, "`signoff sim signoff/poise.toml frame --corner ss_cold,ss_hot,ff_hot`", "ss_cold, ss_hot, ff_hot", 17accd6, 630 s
   C1, "`signoff sim signoff/core.toml core --corner tt,ss_hot,ff_hot`", "tt, ss_hot, ff_hot", 72b4f83, 138 s
   R1, "`make records`, which runs `signoff sim signoff/poise.toml model --corner tt,ss_hot` and scripts/records.py on its run folders", "tt, ss_hot", aa37540, "98 min, 49 min wall"
   M3, "`make mismatch SWEEP_JOBS=1`, which runs `signoff sim sweeps/mismatch.toml trim offset --corner tt,ss_cold,ff_hot --samples 30 -j 1`", "tt, ss_cold, ff_hot, 30 samples", 01c4ac2, "145 min wall, one process"

3.2 Static transfer
~~~~~~~~~~~~~~~~~~~

Position 8 is held and its current swept from 20 nA to 5 uA at 8 points a
decade, with the other pixels at 100 nA. The figures of the static transfer
are listed below.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"
   :widths: 36, 8, 8, 8, 6, 12, 10, 6

   "Log conformity, largest residual from the line fit, 20 nA to 5 uA", 2.84, 3.09, 3.67, mV, "at most 6", extracted, CI
   "Slope, least-squares line of VOUT against log10 I", -104.9, -89.7, -77.9, mV/decade, , extracted, L1
   "VOUT at 20 nA, code 16", 0.675, 0.951, 1.264, V, , extracted, L1
   "VOUT at 5 uA, code 16", 0.488, 0.735, 1.012, V, , extracted, L1
   "Temperature coefficient of VOUT, ss_cold to ss_hot, 20 nA to 5 uA", 3.1, , 3.7, mV/K, , extracted, L1
   "Lowest drain voltage of the level-shift sink over the sweep", 0.237, 0.434, 0.651, V, , extracted, L1

3.3 Scanning and settling
~~~~~~~~~~~~~~~~~~~~~~~~~

The settle testbench scans at 50 kHz with even pixels at 20 nA and odd pixels
at 5 uA. The down step selects position 2 (5 uA to 20 nA) and the up step
position 3 (20 nA to 5 uA), and each step's final value is VOUT after HOLD has
kept that position for 235 us. A settling time runs from the select edge until
VOUT stays within 3 mV of its final value. The wrong-way move is how far VOUT
first goes against the direction of its step, and the overshoot how far it
goes past its final value. The figures of scanning are listed below.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"
   :widths: 36, 8, 8, 8, 6, 12, 10, 6

   "Settling to 3 mV, the later of both steps (rows settling, settling_stretch)", 4.08, 4.23, 5.09, us, "at most 12, stretch 8", extracted, CI
   "Settling of the down step", 4.08, 4.23, 5.09, us, , extracted, "S1, S2"
   "Settling of the up step", 0.48, 0.65, 0.85, us, , extracted, "S1, S2"
   "Up step, peak of SCAN over both steps", 0.834, 0.953, 0.975, V, , extracted, "S1, S2"
   "Up step, peak of the new pixel's node", 0.979, 0.984, 2.101, V, , extracted, "S1, S2"
   "Up step, VOUT against its final direction", 65.4, 89.9, 108.2, mV, , extracted, "S1, S2"
   "Down step, lowest SCAN", 0.447, 0.462, 0.470, V, , extracted, "S1, S2"
   "Down step, lowest node of the new pixel", 0.447, 0.462, 0.470, V, , extracted, "S1, S2"
   "Down step, VOUT against its final direction", 42.6, 44.4, 50.7, mV, , extracted, "S1, S2"
   "Down step, VOUT past its final value", 87.6, 109.1, 121.0, mV, , extracted, "S1, S2"

3.4 Output level and trim
~~~~~~~~~~~~~~~~~~~~~~~~~

The trim figures are taken at 27 C at tt, ss_cold and ff_hot, each at 1.62 and
1.98 V, with the mismatch of the kit's models drawn by fixed seeds (sample k
by seed k, so the row's 8 samples are the first 8 of the 30). Typical values
of the 30-sample rows are the mean at tt. The figures of each corner are given
in section 6. The figures are listed below.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"
   :widths: 36, 8, 8, 8, 6, 12, 10, 6

   "Output at 100 nA from 0.9 V after trim, tt, ss_cold and ff_hot at 27 C, 1.62 and 1.98 V, 8 samples", , , 5.35, mV, "at most 8", extracted, CI
   "Output at 100 nA from 0.9 V before trim, same runs", -124.7, , 127.9, mV, , extracted, CI
   "Trim span, VOUT at code 31 less code 0 at 1.8 V, 30 samples", 275.9, 288.9, 303.6, mV, , extracted, M3
   "Trim step, the span over 31 codes", 8.90, 9.32, 9.79, mV, , extracted, M3

3.5 Stability, start-up and supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sense loop is measured by a Tian probe between OTAOUT and VLOG with
position 8 held, so C_FF and the feedback device stay inside the loop, and the
buffer by a probe between its tap and its feedback input into 3 pF. The
figures are listed below.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"
   :widths: 36, 8, 8, 8, 6, 12, 10, 6

   "Sense-loop phase margin at 20 nA", 67.4, 74.3, 80.0, deg, "at least 50", extracted, CI
   "Sense-loop phase margin at 5 uA", 61.2, 66.7, 71.6, deg, "at least 50", extracted, CI
   "Sense-loop gain at 10 Hz, 20 nA", 29.9, 31.5, 31.6, dB, , extracted, P1
   "Sense-loop gain at 10 Hz, 5 uA", 29.8, 31.3, 31.6, dB, , extracted, P1
   "Buffer phase margin into 3 pF", 83.4, 86.1, 88.3, deg, "at least 55", schematic, CI
   "Buffer loop gain at 10 Hz", 74.7, 75.3, 75.5, dB, , schematic, B1
   "Buffer unity-gain frequency into 3 pF", 1.05, 1.40, 1.96, MHz, , schematic, B1
   "Bias start-up after a supply ramp, the later of both ramps", 0.00, 0.74, 2.28, us, "at most 20", schematic, CI
   "Bias start-up after a 10 us supply ramp", 0.00, 0.74, 2.28, us, , schematic, B1
   "Bias start-up after a 1 ms supply ramp", 0.00, 0.00, 0.00, us, , schematic, B1
   "Bias core current of the kicked reference run", 0.685, 0.894, 1.187, uA, , schematic, B1
   "Supply current while scanning, photocurrents excluded, tt", , 19.6, , uA, "at most 120", extracted, CI

3.6 Crosstalk and frame
~~~~~~~~~~~~~~~~~~~~~~~

Crosstalk is read 12 us into the slot of position 8 at 20 nA, after position 7,
with its fifteen neighbours at 5 uA against all sixteen at 20 nA, at 85 C. The
frame testbench scans one frame of sixteen currents from 20 nA to 5 uA in
scrambled order with ITRIM open, and compares VOUT 12 us into each slot with a
static reading of the same current on position 2. The figures are listed
below.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"
   :widths: 36, 8, 8, 8, 6, 12, 10, 6

   "Crosstalk, scanned, tt, ss_hot and ff_hot at 85 C", , , below 0.001, mV, "at most 4, stretch 2", extracted, CI
   "Crosstalk between operating points, same corners", , , below 0.001, mV, , extracted, CI
   "VOUT 12 us into the slot of position 8 at 20 nA, all pixels at 20 nA, 85 C", 1.062, 1.163, 1.264, V, , extracted, X1
   "Scanned frame against static readings, largest slot (rows frame_typical, frame)", , below 0.001, 0.005, mV, "at most 3", extracted, CI
   "Scanned frame, difference in slot 0, which follows the open position 16", below 0.001, below 0.001, 0.004, mV, , extracted, "F1, F2"
   "Scanned frame, slot of the largest difference", 0, 2, 2, , , extracted, "F1, F2"

3.7 Noise
~~~~~~~~~

The noise is an estimate from ngspice's small-signal noise analysis, because
ngspice has no periodic noise analysis and its devices make no noise in a
transient. Section 9 gives the method. The figures are for one sample of VOUT
with position 8 held, so they include every noise source of the front end up
to the loop's own bandwidth. The figures are listed below for tt and ss_hot,
where typical is tt.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"
   :widths: 36, 8, 8, 8, 6, 12, 10, 6

   "Noise of one sample at 20 nA, at VOUT", 0.697, 0.697, 0.749, mV rms, , extracted, N1
   "Noise of one sample at 20 nA, in % of the current", 1.73, 1.89, 1.89, %, , extracted, N1
   "VOUT step of a 1 % change of 20 nA", 0.367, 0.367, 0.430, mV, , extracted, N1
   "Noise of the mean of 30 frames at 20 nA, at VOUT", 0.170, 0.170, 0.175, mV rms, , extracted, N1
   "Noise of the mean of 30 frames at 20 nA, in % of the current", 0.41, 0.46, 0.46, %, , extracted, N1
   "Local slope at 20 nA, from the transfer", 85.0, 85.0, 99.5, mV/decade, , extracted, N1
   "-3 dB point of the transfer at 20 nA", 0.24, 0.307, 0.307, MHz, , extracted, N1
   "Small-signal time constant at 20 nA, from the -3 dB point", 0.518, 0.518, 0.663, us, , extracted, N1
   "Shot-noise floor at 20 nA, sqrt(q / (tau I))", 0.348, 0.393, 0.393, %, , extracted, N1
   "Noise of one sample at 100 nA, at VOUT", 0.664, 0.664, 0.711, mV rms, , extracted, N1
   "Noise of one sample at 100 nA, in % of the current", 1.62, 1.77, 1.77, %, , extracted, N1
   "VOUT step of a 1 % change of 100 nA", 0.373, 0.373, 0.438, mV, , extracted, N1
   "Noise of the mean of 30 frames at 100 nA, at VOUT", 0.165, 0.165, 0.170, mV rms, , extracted, N1
   "Noise of the mean of 30 frames at 100 nA, in % of the current", 0.39, 0.44, 0.44, %, , extracted, N1
   "Local slope at 100 nA, from the transfer", 86.4, 86.4, 101.3, mV/decade, , extracted, N1
   "-3 dB point of the transfer at 100 nA", 1.05, 1.26, 1.26, MHz, , extracted, N1
   "Small-signal time constant at 100 nA, from the -3 dB point", 0.126, 0.126, 0.151, us, , extracted, N1
   "Shot-noise floor at 100 nA, sqrt(q / (tau I))", 0.325, 0.356, 0.356, %, , extracted, N1
   "Noise of one sample at 5 uA, at VOUT", 0.606, 0.606, 0.655, mV rms, , extracted, N1
   "Noise of one sample at 5 uA, in % of the current", 1.31, 1.37, 1.37, %, , extracted, N1
   "VOUT step of a 1 % change of 5 uA", 0.440, 0.440, 0.498, mV, , extracted, N1
   "Noise of the mean of 30 frames at 5 uA, at VOUT", 0.158, 0.158, 0.163, mV rms, , extracted, N1
   "Noise of the mean of 30 frames at 5 uA, in % of the current", 0.33, 0.36, 0.36, %, , extracted, N1
   "Local slope at 5 uA, from the transfer", 101.9, 101.9, 115.3, mV/decade, , extracted, N1
   "-3 dB point of the transfer at 5 uA", 9.64, 10.4, 10.4, MHz, , extracted, N1
   "Small-signal time constant at 5 uA, from the -3 dB point", 0.0153, 0.0153, 0.0165, us, , extracted, N1
   "Shot-noise floor at 5 uA, sqrt(q / (tau I))", 0.139, 0.145, 0.145, %, , extracted, N1
   "Noise at 20 nA against its shot-noise floor (row noise_floor)", 4.80, 4.80, 4.98, , "at least 1", extracted, N1

3.8 Model
~~~~~~~~~

The figures of the Verilog-A model are listed below. The figures of the model,
the records, the reset test and the routed sequencer name their own runs.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"
   :widths: 36, 8, 8, 8, 6, 12, 10, 6

   "Model against transistors over the static sweep, tt", , 0.034, , mV, "at most 8", model, CI
   "Model against transistors on the settle sequence and a scrambled frame, 1 to 12 us into each slot, tt (row model_dynamic)", , 22.8, , mV, "goal at most 40", model, CI

3.9 Sequencer
~~~~~~~~~~~~~

The figures of the sequencer are listed below.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"
   :widths: 36, 8, 8, 8, 6, 12, 10, 6

   "Failed checks of the self-checking testbench", , 0, , , 0, RTL, CI
   "Outputs unknown or wrong during and after reset, RTL and gate-level netlist in Icarus", , 0, , , 0, "RTL, gates", CI
   "Routing and DRC violations of the routed sequencer", , 0, , , 0, layout, CI
   "Worst setup slack, slow and fast corners, 5 % derate, CLK at 100 ns", , 77.15, , ns, "at least 0", layout, CI
   "Worst hold slack, slow and fast corners, 5 % derate", , 0.123, , ns, "at least 0", layout, CI
   "Clock to SEL and FRAME, slow corner, 50 fF", 1.70, , 2.60, ns, , layout, CI
   "Clock to SEL and FRAME, fast corner, 50 fF", 0.59, , 0.90, ns, , layout, CI
   "Area of the routed sequencer", , "3,276", , um2, , layout, CI
   "Standard cells of the routed sequencer", , 118, , , , layout, CI

4 Typical performance curves
----------------------------

The curves below are drawn by scripts/plots.py (`make plots`) from the run
folders that the sign-off command leaves, and each caption names its run.

.. figure:: curve_transfer.png
   :alt: VOUT against pixel current at four corners

   VOUT against the current of position 8 at code 16, with the slope of the
   least-squares line at each corner. Run L1, extracted.

.. figure:: curve_settle.png
   :alt: Down and up steps while scanning

   The down step onto position 2 (left) and the up step onto position 3
   (right) while scanning at 50 kHz, at tt (solid) and ss_hot (dashed). The
   lower plots show SCAN, the new pixel's node and its select line. Run S1,
   extracted.

.. figure:: curve_loop.png
   :alt: Sense-loop gain at 20 nA and 5 uA

   Gain and phase of the sense loop at 20 nA and 5 uA, tt. Run P1, extracted.

.. figure:: curve_noise.png
   :alt: Output noise density at three currents

   Noise density at VOUT at 20 nA, 100 nA and 5 uA, tt, with the
   photocurrent's shot noise added. Run N1, extracted.

.. figure:: curve_trim.png
   :alt: Output at 100 nA before and after trim

   VOUT at 100 nA before trim (code 16) and after trim, 30 mismatch samples at
   tt, ss_cold and ff_hot, 27 C. Each column gives the corner, the supply and
   the number of samples. Run M3, extracted.

.. figure:: curve_frame.png
   :alt: One scanned frame at tt

   One scanned frame at tt with the currents of each slot in nA, against the
   static VOUT of the same currents read 28 us into each step of a held
   sweep. Run F1, extracted.

5 Sequencer timing
------------------

The sequencer holds one token in a 17-bit register. On each rising edge of CLK
the token moves from position k to position k + 1, and from position 16 back
to position 0, so at 50 kHz each position is selected for a 20 us slot and a
frame lasts 340 us. FRAME is high while position 0 is selected. SEL changes
only on a rising edge of CLK, and the select gates of each steering slice make
the new path before they break the old one.

RST_N low forces position 0 at once. Its release passes through a two-flop
synchroniser, so position 0 stays selected until the third rising edge after
RST_N rises. HOLD passes through its own two-flop synchroniser. After HOLD
rises the token still moves on the next two rising edges and then stops, and
after HOLD falls it stays for two more edges and moves on the third. The
settle and frame testbenches time their held slots by this rule.

Whenever the register does not hold exactly one token (none, two or more, or
unknown after power-up), position 0 is loaded on the next rising edge. The
reload acts whether HOLD is set or not, so a held register that loses its
token is still repaired.

The timing of the sequencer is listed below.

.. csv-table::
   :header: "Parameter", "Value", "Unit", "Source"
   :widths: 50, 20, 10, 20

   "Slot, one CLK period at the 50 kHz pixel rate", 20, us, design
   "Frame, 17 slots", 340, us, design
   "Rising CLK edges from RST_N release to the first move", 3, , RTL
   "Rising CLK edges from HOLD asserted to the first edge without a move", 3, , RTL
   "Rising CLK edges from a register that is not one-hot to position 0", 1, , RTL
   "CLK period constrained in the flow", 100, ns, layout

The figures of the routed sequencer (violations, slacks, clock to output
delays, area and cells) are given in section 3.9. The 50 kHz pixel clock has a
period 200 times the one constrained in the flow.

6 Trim procedure
----------------

The level shift is trimmed once in production by scripts/trim.py, with the
part at 27 C. The steps are listed below.

1. Hold the scan on position 16 (SEL16 high) and force 100 nA into ITRIM.
2. At a supply of 1.8 V, read VOUT at codes 0 and 31 to find the direction of
   the trim.
3. Search the five bits from the top for the last code on the low side of
   0.9 V, then read the neighbouring code on the other side and keep the one
   nearer to 0.9 V.
4. Store the code for TRIM[4:0] and leave ITRIM open.

In the field, position 16 carries only the bias block's keep-alive of 1 to
2 nA, which keeps VLOG near its 20 nA level during the trim slot so that
slot 0 starts from a settled loop. The results of the production trim over 30
mismatch samples (run M3) are listed below, as mean, sigma and extremes before
trim and the worst after. The range left is the smallest distance over the
samples from 0.9 V to VOUT at code 0 (below) and at code 31 (above), at
1.8 V.

.. csv-table::
   :header: "Corner", "VDD (V)", "Before trim, mean (mV)", "Sigma (mV)", "Extremes (mV)", "After trim, worst (mV)", "Codes", "Range left below, above (mV)"
   :widths: 10, 8, 13, 10, 17, 13, 10, 19

   tt, 1.62, -7.5, 14.2, -31.1 to 23.5, 5.35, 13 to 19, "122.7, 109.6"
   tt, 1.98, -6.3, 14.3, -30.1 to 25.0, 4.36, 13 to 19, "122.7, 109.6"
   ss_cold, 1.62, -108.6, 14.0, -131.6 to -78.2, 5.20, 24 to 30, "226.3, 9.5"
   ss_cold, 1.98, -107.8, 14.1, -130.9 to -77.1, 4.73, 24 to 30, "226.3, 9.5"
   ff_hot, 1.62, 94.4, 14.3, 70.2 to 125.9, 5.25, 2 to 8, "18.3, 210.6"
   ff_hot, 1.98, 96.0, 14.5, 71.6 to 127.9, 4.65, 2 to 8, "18.3, 210.6"

Every one of the 180 runs met the specification's 8 mV, and no sample used an
end code.

The offset testbench of the same run holds position 8 at 100 nA, with every
pixel at 100 nA and code 16, at each corner's own supply and temperature. Its
figures over the 30 samples are listed below as mean, sigma and extremes. The
sense OTA's offset moves VOUT one for one and is the largest part of the spread
before trim.

.. csv-table::
   :header: "Corner", "Sense OTA, SCAN - VREF (mV)", "Buffer, VFB - VLOG (mV)", "Level shift, VOUT - VFB (mV)", "Shift current over buffer bias current", "Level shift over shift current (kohm)"
   :widths: 10, 18, 18, 18, 18, 18

   tt, "0.3, 14.1, -32.0 to 31.9", "0.6, 3.6, -5.6 to 10.3", "279.8, 4.7, 269.5 to 290.6", "0.966, 0.018, 0.938 to 0.996", "322.3, 2.3, 316.9 to 327.5"
   ss_cold, "7.9, 15.5, -27.5 to 42.8", "0.6, 3.7, -5.6 to 10.4", "237.3, 4.7, 226.9 to 248.0", "0.997, 0.021, 0.963 to 1.034", "345.5, 2.8, 338.6 to 351.9"
   ff_hot, "-8.1, 12.8, -37.4 to 20.6", "0.5, 3.5, -5.6 to 9.8", "330.1, 4.8, 319.9 to 341.2", "0.946, 0.015, 0.923 to 0.971", "292.8, 1.7, 288.7 to 296.7"

The trim step and span are given in section 3.4. Trim at 27 C does not
remove the temperature coefficient of VOUT given in section 3.2.

7 Model
-------

model/poise.va is a Verilog-A model of the macro, compiled by OpenVAF, with
the analog pins of `poise`. Each pixel pin is held at VREF or REFLINE by a
smooth function of its select. VOUT follows the selected current through
V0 - S log10(I / 100 nA) + B(I) + shift(code), where B is the
moderate-inversion term of the EKV law. The current enters through a smooth
floor, so an open ITRIM never takes the logarithm of zero, and the model
carries the bias block's keep-alive into position 16. The model uses only
continuous-time operators.

The sense loop is carried by two internal nodes on fixed capacitances, the
fall of SCAN below VREF and VLOG. The feedback device follows the EKV law
between them and the sense amplifier drives VLOG with a tanh of its input.
For small steps this is a lag whose time constant falls with the current,
C_FF S / (I ln 10) at low currents. A single lag of that form cannot follow
the 5 uA to 20 nA step, on which the transistors pass their final value by
about 110 mV at 1 us (section 3.3), because the old current drains SCAN
while the amplifier slews and the new pixel must return that charge through
C_FF (POISE design failures, note 9.1). The model document (doc/model.rst)
gives the equations.

The model's parameters are fitted at each corner from block runs of the
transistors: a static sweep at 4 points a decade, small steps at five
currents and the two large steps. The parameters fitted at tt in run CI are
listed below, with the mean delay of each step on the model and on the
transistors (a step that overshoots reads negative).

.. csv-table::
   :header: "Parameter", "Value", "Unit"
   :widths: 60, 25, 15

   "V0, VOUT at 100 nA, code 16", 0.8911, V
   "S, slope", 84.0, mV/decade
   "Specific current of B(I)", 29.9, uA
   "B at 5 uA", -13.3, mV
   "Trim step", 9.32, mV
   "Keep-alive into position 16", 1.68, nA
   "Capacitance of SCAN, with the selected pixel", 361, fF
   "Capacitance from VLOG to SCAN", 294, fF
   "Capacitance of VLOG", 258, fF
   "Largest sense amplifier current", 358, nA
   "Input swing of the sense amplifier for tanh(1)", 135, mV
   "Mean delay of a small step to 20 nA, model and transistors", "0.80, 0.89", us
   "Mean delay of a small step to 5 uA, model and transistors", "0.21, 0.19", us
   "Mean delay of the 5 uA to 20 nA step, model and transistors", "-0.56, -0.57", us
   "Mean delay of the 20 nA to 5 uA step, model and transistors", "0.41, 0.39", us

The model agrees with the transistors on the static sweep within the figure
of section 3.8, on the logfit points that lie between the fitted ones. On the
settle sequence and on one scrambled frame with ITRIM open, read 1, 2, 4 and
12 us into each slot, the largest difference is the dynamic figure of the same
section. Its bound of 40 mV is missed by the same model with every fitted
capacitance halved, which read 73.0 mV (`signoff sim signoff/poise.toml model
--corner tt` on a copy at commit 0f056c0). The first slot after reset is left
out of the comparison, because the sequencer in d_cosim drives every select
line low until the first clock edge and the transistors' VLOG starts from its
upper limit, which the model does not carry (POISE design failures,
note 9.5).

The multi-frame records run on the model (`make records`, run R1). Each
covers ten seconds, 29,411 frames, in which every pixel carries a 1 %
modulation at a frequency of its own between 1 and 2.5 Hz, on a 0.1 Hz grid.
Ten seconds are needed to tell sixteen tones 0.1 Hz apart. VOUT is read 12 us
into every slot, turned back into current through the fitted static
transfer, and the sixteen tones are fitted to each pixel's samples. The
results at tt and ss_hot are listed below, and doc/records.rst gives each
pixel.

.. csv-table::
   :header: "Figure", "Value", "Unit"
   :widths: 60, 25, 15

   "Recovered modulation of each pixel, in % of its input, tt", "99.9993 to 100.0011", %
   "Recovered modulation of each pixel, in % of its input, ss_hot", "99.9988 to 100.0005", %
   "Largest leak of another pixel's modulation, in % of its own, tt", 0.00167, %
   "Largest leak of another pixel's modulation, in % of its own, ss_hot", 0.00023, %

Both leaks lie at the numerical floor of the runs, so they bound the leak
rather than measure it. The records carry no noise. Section 9 combines them
with the noise estimate.

8 Layout
--------

`scan_core` is drawn by layout/scan_core.tcl with Magic's device generators.
The 17 slices sit in a row under the SCAN bus on metal 3, with the VDD,
REFLINE and VSS rails below them, so no select line crosses SCAN and REFLINE
is metal only. The sense OTA's input pair is split A B B A over two columns
with shorted dummies at the ends, its nfet mirror is interdigitated, C_FF has
its top plate on SCAN, and the feedback device has its own n-well tapped to
SCAN inside a VSS guard ring. Every port is labelled on metal in the top cell.
`out_buffer`, `bias` and the sequencer are not drawn in this macro.

.. figure:: scan_core_layout.png
   :alt: Layout of scan_core

   `scan_core`, rendered from its GDS by scripts/render_layout.py
   (`make doc/scan_core_layout.png`) at commit 5dc8fa1.

The figures of the drawn core are listed below. The area, DRC, LVS and SCAN
capacitance come from `signoff run signoff/core.toml` in run CI, and SCAN's
capacitance was summed from that run's extracted netlist. The figures of the
core alone come from its own testbench on the extracted netlist, with the
sense OTA current from the bias block (run C1). The sign-off row
loop_margin_20n asks for at least 50 degrees.

.. csv-table::
   :header: "Figure", "Min", "Typ", "Max", "Unit", "Run"
   :widths: 50, 10, 10, 10, 8, 12

   "Area of `scan_core`", , "24,476", , um2, CI
   "DRC errors, Magic full rules and the kit's KLayout deck", , 0, , , CI
   "LVS against the schematic", , match, , , CI
   "SCAN capacitance in the extracted netlist, total", , 176, , fF, CI
   "SCAN capacitance to VSS", , 128, , fF, CI
   "SCAN capacitance to VLOG", , 23, , fF, CI
   "Sense-loop phase margin on the core alone, position 8 at 20 nA, tt, ss_hot, ff_hot (row loop_margin_20n)", 76.6, 76.6, 82.3, deg, C1
   "Sense-loop gain at 10 Hz on the core alone, same corners", 29.9, 31.5, 31.6, dB, C1
   "Time both switch gates of slice 8 sit below 1.4 V around a rising select edge", 0, 0, 0, ns, C1
   "Time both switch gates of slice 8 sit below 1.4 V around a falling select edge", 0, 0, 0, ns, C1

Most of SCAN's capacitance is the 232 um metal 3 bus and the feedback device's
n-well. It lengthens the down step against the schematic (POISE design failures,
note 6.7).

9 Noise
-------

ngspice has no periodic noise analysis, and its devices make no noise in a
transient, so the noise of the scanned output is estimated from a
small-signal noise analysis of the whole circuit. The noise testbench
(bench/noise.sp) holds position 8, whose photocurrent comes from the input
source of the analysis, with the other pixels at 100 nA. It runs the analysis
from 0.1 Hz to 1 GHz at 20 points a decade at 20 nA, 100 nA and 5 uA, with
ngspice's sparse solver, since ngspice runs no noise analysis under KLU.
scripts/noise.py then computes the figures of section 3.7 in the steps below.

1. The transfer ``|H|`` from the photocurrent to VOUT is the output density
   over the input-referred density. Its -3 dB point gives the small-signal
   time constant tau, and its value at 0.1 Hz gives the local slope and the
   VOUT step of a 1 % change in current, ``|H|`` I ln 1.01. The local slope
   differs from the fitted slope of section 3.2 by up to 15 %, most at 5 uA.
2. An ideal current source makes no noise in ngspice, so the photocurrent's
   shot noise, 2 q I through ``|H|^2``, is added to the output density.
3. The density is integrated from 0.1 Hz to 1 GHz. Each pixel is sampled once
   a frame, every 340 us, so all of the front end's noise above the frame
   rate folds into each sample and must be counted. The upper limit is at
   least ten times the -3 dB point at every current, or the script fails. The
   lower limit is a decade below the slowest modulation of the records
   (1 Hz), and noise below it is taken as drift. Starting at 1 Hz instead
   lowers the figure by less than 1 %, and the same testbench at 40 points a
   decade moved every figure at tt by less than 0.1 %.
4. The figure in % of the current is the rms output over ``|H|`` I.
5. The mean of N samples taken one frame apart weights the density by
   (sin(pi f N T) / (N sin(pi f T)))^2 below the frame rate, and by 1 / N
   above it. N is 30 frames (10.2 ms), which passes the pulse band.
6. The floor is the shot noise of the photocurrent and the feedback device,
   2 q I each through a single pole with the measured tau, which gives
   sqrt(q / (tau I)) in % of the current. A figure below the floor would be a
   measurement error, so the goal of signoff/poise.toml holds the ratio at 1
   or more at 20 nA.

The noise analysis counts the poly resistors of the kit, whose models make
thermal noise (the bias resistor XR1 is listed among the contributors below).
VREF and REFLINE come from ideal sources behind their 10 ohm pads, so the
noise of the reference that drives VREF is not included. It reaches VOUT as
the sense OTA's own input noise does.

The largest contributors to one sample at 20 nA are listed below, as rms at
VOUT and as share of the variance, including the photocurrent's shot noise,
from run N1. Devices of the extracted core are named by their schematic
counterparts, and their fingers are summed. scripts/noise.py writes the whole
list into noise_contributors.txt in each run folder.

.. csv-table::
   :header: "Device", "Block", "Function", "tt (mV rms)", "tt (%)", "ss_hot (mV rms)", "ss_hot (%)"
   :widths: 12, 12, 32, 11, 11, 11, 11

   XMLO, log_amp, "OTA mirror, output side, 2 fingers", 0.348, 24.9, 0.337, 20.2
   XMLD, log_amp, "OTA mirror, diode side, 2 fingers", 0.340, 23.8, 0.329, 19.3
   XMSHIFT, out_buffer, "level-shift mirror diode", 0.222, 10.2, 0.253, 11.4
   XM3, bias, "pfet mirror diode of the core", 0.132, 3.6, 0.150, 4.0
   XM10, bias, "level-shift current copy", 0.123, 3.1, 0.140, 3.5
   XMMIRO, out_buffer, "first-stage mirror, output side", 0.120, 3.0, 0.130, 3.0
   XMMIRD, out_buffer, "first-stage mirror, diode side", 0.118, 2.9, 0.126, 2.8
   XMIP, log_amp, "OTA input on SCAN, 4 fingers", 0.111, 2.5, 0.124, 2.8
   XMIN, log_amp, "OTA input on VREF, 4 fingers", 0.108, 2.4, 0.123, 2.7
   XM9, bias, "buffer current copy", 0.107, 2.4, 0.099, 1.8
   XM2, bias, "K = 8 device of the core", 0.106, 2.3, 0.122, 2.7
   XR1, bias, "core resistor, res_high_po", 0.101, 2.1, 0.112, 2.2
   "XMSINK[3:0]", out_buffer, "level-shift sink, each of four", 0.090, 1.6, 0.108, 2.1
   IPIX, pixel, "photocurrent, 2 q I added", 0.090, 1.7, 0.094, 1.6
   XMFB, log_amp, "feedback device, 50 fingers", 0.088, 1.6, 0.094, 1.6

About half of the noise at tt, and 40 % at ss_hot, comes from the sense OTA's
nfet mirror (XMLD and XMLO, 1/0.5 um). Its noise reaches VOUT through the
noise gain of the sense loop, which rises from 1 at low frequency to
(C_in + C_FF) / C_FF above the zero of C_FF, where C_in holds the pixel and
SCAN's wiring and well. About 30 % comes from the level-shift current (the
bias core with its resistor XR1, the copy XM10, and the buffer's shift mirror
XMSHIFT and sinks XMSINK), which flows through the string and reaches VOUT
without passing the sense loop. Neither part depends on the photocurrent, so
the output noise changes little from 20 nA to 5 uA, while the figure in % of
the current falls where the slope is steeper. The shot noise of the
photocurrent and of the feedback device is each about 1.6 % of the variance at
20 nA, and the figure stands well above its floor. Noise below the frame rate,
mostly flicker noise, is 6 to 10 % of the variance of one sample. It does not
fall with averaging, so the mean of 30 frames is quieter than one sample by
less than the square root of 30.

A 1 % modulation moves VOUT by about half the noise of one sample at 20 nA.
Averaged over 30 frames, which gives 98 values a second, a 1 % pulse stands
about twice above the noise (section 3.7). The multi-frame records of
section 7 carry no noise, so their recovered modulation and their leak from
other pixels are to be read against the noise of the mean of 30 frames.

10 Limitations
--------------

- On a 20 nA to 5 uA step SCAN rises for a few hundred ns, because the sense
  OTA can sink only its 0.5 uA tail while C_FF lifts VLOG with SCAN. VOUT
  first moves against its final direction, and at ss and 1.62 V the raised
  SCAN starves the scan switch, so the new pixel's node rises past VDD
  (section 3.3) and the photodiode is briefly forward-biased. The up step
  still settles in under 1 us. A class-AB output for the OTA is not built.
- On a 5 uA to 20 nA step SCAN and the new pixel's node dip below VREF, and
  VOUT first moves against its final direction and then passes its final
  value before it settles (section 3.3). The settling figure includes both
  moves.
- The sense OTA's offset is the largest part of the spread before trim, and
  the trim range left above the lowest ss_cold sample is small (section 6).
- The trim range (section 3.4) meets the specification's plus or minus
  120 mV, but not the plus or minus 140 mV in steps of at most 9 mV of the
  POISE architecture, section 5. Only 15 steps lie above code 16, so the step
  had to grow to reach 120 mV upwards.
- The feedback element is pfet_01v8_lvt and not the specification's
  pfet_01v8. With its source and well tied, pfet_01v8 needs 0.46 to 1.00 V of
  source-gate voltage between 20 nA and 5 uA over the corners (POISE
  architecture, section 3), which would put VLOG below ground at any line
  voltage that an nfet_01v8 switch passes at 1.62 V. The low-threshold device
  has the same oxide, well and connection.
- The sense OTA runs about twenty times faster than the input pole at 20 nA,
  not near it as the specification words it. C_FF from VLOG to SCAN adds a
  zero to the loop's feedback factor, so the fast OTA keeps more than 60
  degrees of margin and a 5 uA to 20 nA step settles with the time constant
  C_FF / g_s. With the OTA near the input pole the same step took 10 to 13 us
  at ss_hot by hand calculation (POISE design review, finding 1), against the
  12 us limit.
- SCAN carries far more extracted wiring and well capacitance (section 8)
  than the 20 fF budgeted for wiring in the POISE architecture, section 4.
  Extraction is capacitance only.
- The noise figures are estimates from a small-signal analysis at a held
  position, not from a scanned transient, and the model's records carry no
  noise. One sample at 20 nA carries about twice the VOUT step of a 1 %
  change in current as noise, so a 1 % pulse must be read from the mean of
  several frames (section 9).
- The supply current is simulated at tt only, and the trim at 27 C only.
- The ff_hot corner runs at 1.98 V, the top of the specification's supply,
  which lies 30 mV beyond the 1.95 V up to which the kit models its 1.8 V
  devices and times its sky130_fd_sc_hd fast library. At that corner the
  select drivers and gates of all 17 slices, the five TRIM inverters and the
  start-up device of `bias` see 1.98 V across gate or drain. The figures at
  ff_hot are simulated beyond the model range, and the kit gives no
  reliability figure there.
