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
     - Class-AB current-mirror OTA with a pfet_01v8_lvt input pair and
       resistive local common-mode feedback, the feedback device
       pfet_01v8_lvt (W/L 1000) in its own n-well with the well on SCAN, and
       C_FF on cap_mim_m3_1 from VLOG to SCAN.
   * - `scan_core`
     - `steer_array` and `log_amp`, the drawn cell.
   * - `out_buffer`
     - Two-stage Miller OTA follower into 3 pF on a pfet_01v8_lvt pair, with
       a 5-bit res_high_po level shift. The shift current leaves at the
       selected tap through a force tree, and the feedback input senses the
       tap through a tree that carries no current. RC filters sit on the
       gates of its bias mirrors and of the level-shift sink.
   * - `bias`
     - Weak-inversion beta multiplier on res_high_po with cascodes and
       start-up. It feeds the sense OTA, both buffer stages and the level
       shift through an RC filter on the gate of the OTA and buffer mirrors,
       and sources a keep-alive of 1.3 to 2.1 nA into position 16.
   * - `scan_sequencer`
     - SystemVerilog one-hot token register with reload, synchronised reset
       release and synchronised HOLD.

The sense amplifier is a current-mirror OTA whose two nfet loads share their
gate through two resistors, RX and RY, from the pair's drains X and Y. The
resistors hold the loads' gate at the common mode, so a difference current of
the pair swings X and Y by up to 0.25 V. The output copies MOX and MOY take
their gates from X and Y. MOX sinks from OTAOUT, and MOY reaches it through
the pfet mirror MPD and MPO. OTAOUT is VLOG except in the loop bench, which
opens the loop there. Its devices are listed below.

.. csv-table::
   :header: "Device", "Type", "W/L (um)", "Purpose of the size"
   :widths: 14, 20, 22, 44

   MB, pfet_01v8, 2/4, "diode of the IAMP line"
   MT, pfet_01v8, "14/4, 7 fingers", "1:7 tail copy, 3.06 uA at tt"
   "MIN, MIP", pfet_01v8_lvt, "28/1.5, 4 fingers", "42 um2 each for offset and flicker noise, weak inversion, n-well on VDD"
   "MLX, MLY", nfet_01v8, 0.84/6.86, "5.8 um2 loads in strong inversion, gm 0.31 of the pair's"
   "RX, RY", res_high_po, 0.35/180, "164 kohm each, X and Y swing up to 0.25 V"
   "MOX, MOY", nfet_01v8, 0.84/2.29, "3:1 output copies of the loads"
   "MPD, MPO", pfet_01v8, 4/0.5, "1:1 mirror of MOY onto OTAOUT"
   C_C, cap_mim_m3_1, "four units of 21.5 by 21.5", "3.76 pF on OTAOUT, holds the 5 uA crossover near 4 MHz"
   MFB, pfet_01v8_lvt, "350/0.35, 50 fingers", "feedback device, well on SCAN"
   C_FF, cap_mim_m3_1, 4 by 4, "zero of the feedback factor, VLOG to SCAN"

At rest the output copies carry three times the half tail, and that rest
point sets the OTA's small-signal transconductance and so the loop margins. On
an edge the swing of X or Y raises the current of one output copy with the
square of its gate drive, to about three times its rest value, while the
other turns off. The form was chosen because its tail is fixed, so the tail
takes its current from a filtered bias line with no adaptive path around the
filter. It does not reach the ten times the rest current at a 100 mV error
that the POISE architecture, section 13.3, names as class AB. The edge goals
of section 3.3 are still met, except the down-step overshoot and the pixel
node at ss_cold.

The buffer's first stage is a pfet_01v8_lvt pair of W/L 20/1 with its well
on VDD, over an nfet_01v8_lvt mirror of W/L 1.2/12 (14.4 um2 a device) in
strong inversion at 0.29 to 0.38 of the pair's transconductance. The level
shift's diode XMSHIFT and its four sink units XMSINK[3:0] are nfet_01v8 of
W/L 10/4. The bias lines whose noise reaches VOUT directly are filtered at
their mirror gates, outside the beta multiplier's own loop, by the filters
listed below. The IAMP and IBUF copies XM8 and XM9 share the filter RN1 and
CN1. The level-shift line is filtered once, at the sink's gate, which also
filters the noise of its source XM10 (four units of XM3), of the core and of
the sink's diode above its corner. The start-up row is judged on the IBUF
line, so on a filtered current. The corners come from an AC probe outside
sign-off at commit 1aee87c.

.. csv-table::
   :header: "Filter", "Resistor", "Capacitor", "Gates", "tt (kHz)", "ss_cold (kHz)", "ss_hot (kHz)", "ff_hot (kHz)"
   :widths: 10, 16, 24, 20, 7, 8, 8, 7

   N1, "RN1, 0.35/420", "CN1, nfet_01v8_lvt 20/20 to VSS", "XM8 (IAMP), XM9 (IBUF)", 106, 96, 97, 119
   IBUF, "RBUF, 0.35/850", "CBUF, pfet_01v8_lvt 15/20 to VDD", "buffer tail and second-stage load", 69, 64, 63, 76
   Shift sink, "RSHIFT, 0.35/200", "CSHIFT, nfet_01v8_lvt 80/20 to VSS, about 10 pF", "XMSINK[3:0]", 60, 54, 55, 67

The devices XMNB1 and XMNB2, which set the bias of the core's nfet cascode,
are W/L 480/1. They leave the cascode XM2C 0.457 V at tt, 0.121 V at ss_cold, 0.438 V at ss_hot
and 0.821 V at ff_hot. The keep-alive into position 16 is 1.72, 2.06, 1.34
and 1.86 nA at tt, ss_cold, ss_hot and ff_hot, and 1.85 nA at ff, 1.62 V and
85 C. Both come from operating points outside sign-off at commit 1aee87c.
The schematic of `log_amp` is shown in section 8.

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
Yosys onto sky130_fd_sc_hd and "layout" the routed sequencer. The sign-off
command words the extracted rows in its own tables as met on the schematic,
although its run folders hold the extracted core.

The runs behind the figures are listed below. CPU time is the user and
system time of the command where it was recorded.

.. csv-table::
   :header: "Run", "Command", "Corners", "Commit", "CPU time"
   :widths: 6, 54, 20, 10, 10

   T1, "`make test`, which runs the unit tests, then `signoff run signoff/core.toml` and `signoff run signoff/poise.toml`", "all rows", fa31d0c, "not recorded, checks 116 s and 1668 s of wall time"
   R1, "`make records`, which runs `signoff sim signoff/poise.toml model --corner tt,ss_hot` and scripts/records.py on its run folders", "tt, ss_hot", aa37540, "98 min, 49 min wall"
   K1, "`.ci/run` on a clean clone with an empty HOME, which runs `make test`", "all rows", 6a051e0, "not recorded, CI time 2313 s of wall time"
   K2, "the same as K1", "all rows", 58ac56f, "not recorded, CI time 1821 s of wall time"
   M4, "`make mismatch SWEEP_JOBS=7`, which runs `signoff sim sweeps/mismatch.toml trim offset --corner tt,ss_cold,ff_hot --samples 30 -j 7`", "tt, ss_cold, ff_hot, 30 samples", 3885cc0, "12950 s, 31 min wall"

Run T1 was made on 2026-12-20 on the circuits described in this datasheet.
Its signoff/core.toml run read SIGNOFF PASS. Its signoff/poise.toml run met
every locked row at every corner, and its verdict read FAIL. The crosstalk
figure of about 0.03 mV was taken for a figure that had lost its prefix, so
the crosstalk rows read as not measured and the select_polarity fault, which
the crosstalk row catches, could catch nothing. Commit 3885cc0 lists the
figure as printed, with no change to a circuit or a bench, and section 3.6
gives the figure. In the same run the reload fault's patch no longer applied
to the sequencer's source, and under the feedback_flavour fault the model
bench stopped with an ngspice error instead of failing the row
model_agreement, because the fit put clog at its 10 pF bound and the model's
own declaration refused it by rounding. Commit 62c6829 renews the patch and
declares the model's loop parameters over ten times the fit's range. On
patched copies the six faults were then caught (README, section 3). Four of
the project's goals are missed, as listed below. `.ci/run` on a clean clone of commit 65f2c75, with
an empty HOME and CI=true, exited 0 in 1,911 s on 8 cores with SIGNOFF PASS
for core.toml and SIGNOFF OPEN for poise.toml (17 of 17 rows, faults 6 of 6,
the four goals open in signoff/pending), and every figure equal to run T1's.
Run K1 repeated that check on commit 6a051e0, whose scanned testbenches hold
SEL0 high at their operating point (POISE design failures, note 9.5) and whose
schematics are redrawn with wires to the same netlists. It exited 0 with 205
unit tests passed, the same verdicts and every figure equal to run T1's to the
digits printed here, except the 200 kHz frame, whose figures in section 3.6
come from K1 (0.66 mV at ff_hot, 0.67 mV in T1), and the trim rows of
section 3.4, whose samples are other draws in K1 (6.05 mV at worst after
trim, 6.46 mV in T1). Run K2 on commit 58ac56f read every figure equal to
K1's.
Run M4 was made on the same circuits as T1 and gives the 30-sample trim figures of sections 3.4 and 6.
Run R1 was made with the first sense amplifier and gives the records of
section 7.

The project's goals are held by signoff/poise.toml on top of the
specification's limits, and a goal still missed stays in signoff/pending.
Their worst figures in run T1 are listed below.

.. csv-table::
   :header: "Goal", "Bound", "Worst", "Corner", "Status", "Section"
   :widths: 40, 14, 12, 10, 10, 14

   "Settling to 3 mV", "at most 3.5 us", 3.15 us, ss_hot, met, 3.3
   "SCAN peak over both steps", "at most 0.80 V", 0.791 V, ss_hot, met, 3.3
   "Room under the new pixel node's bound on the up step", "at least 0", -2.1 mV, ss_cold, missed, 3.3
   "SCAN lowest on the down step", "at least 0.40 V", 0.525 V, ss_hot, met, 3.3
   "VOUT past its final value on the down step", "at most 20 mV", 36.4 mV, ss_cold, missed, 3.3
   "Scanned frame at 200 kHz against static readings", "at most 3 mV", 0.84 mV, ss_hot, met, 3.6
   "Noise at 20 nA against its floor, tt and ss_hot", "at most 2.0", 3.12, ss_hot, missed, 3.7
   "Supply rejection at VOUT, 10 Hz to 10 kHz", "at least 50 dB", 32.9 dB, ss_hot, missed, 3.5
   "Sense-loop phase margin at 20 nA and at 5 uA", "at least 62.5 deg", 63.6 deg, "tt, 5 uA", met, 3.5
   "Log conformity", "at most 4.5 mV", 3.66 mV, ss_cold, met, 3.2
   "Supply current while scanning, tt", "at most 60 uA", 30.7 uA, tt, met, 3.5
   "Model against transistors, dynamic, tt", "at most 40 mV", 13.5 mV, tt, met, 3.8

3.2 Static transfer
~~~~~~~~~~~~~~~~~~~

Position 8 is held and its current swept from 20 nA to 5 uA at 8 points a
decade, with the other pixels at 100 nA. The figures of the static transfer
are listed below.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"
   :widths: 36, 8, 8, 8, 6, 12, 10, 6

   "Log conformity, largest residual from the line fit, 20 nA to 5 uA", 2.90, 3.20, 3.66, mV, "at most 6, goal at most 4.5", extracted, T1
   "Slope, least-squares line of VOUT against log10 I", -106.7, -91.3, -79.4, mV/decade, , extracted, T1
   "VOUT at 20 nA, code 16", 0.686, 0.970, 1.289, V, , extracted, T1
   "VOUT at 5 uA, code 16", 0.495, 0.750, 1.033, V, , extracted, T1
   "Temperature coefficient of VOUT, ss_cold to ss_hot, at 5 uA and at 20 nA", 3.2, , 3.8, mV/K, , extracted, T1
   "Lowest drain voltage of the level-shift sink over the sweep", 0.222, 0.426, 0.649, V, , extracted, T1

3.3 Scanning and settling
~~~~~~~~~~~~~~~~~~~~~~~~~

The settle testbench scans at 50 kHz with even pixels at 20 nA and odd pixels
at 5 uA. The down step selects position 2 (5 uA to 20 nA) and the up step
position 3 (20 nA to 5 uA), and each step's final value is VOUT after HOLD has
kept that position for 235 us. A settling time runs from the select edge until
VOUT stays within 3 mV of its final value. The wrong-way move is how far VOUT
first goes against the direction of its step, and the overshoot how far it
goes past its final value. The bound of the new pixel's node on the up step is
the lower of SCAN's peak on that step plus 0.05 V and VDD less 0.3 V. The
figures of scanning are listed below.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"
   :widths: 36, 8, 8, 8, 6, 12, 10, 6

   "Settling to 3 mV, the later of both steps (rows settling, settling_stretch)", 2.29, 2.29, 3.15, us, "at most 12, stretch 8, goal at most 3.5", extracted, T1
   "Settling of the down step", 2.29, 2.29, 3.15, us, , extracted, T1
   "Settling of the up step", 0.45, 0.59, 0.78, us, , extracted, T1
   "Peak of SCAN over both steps", 0.753, 0.769, 0.791, V, "goal at most 0.80", extracted, T1
   "Up step, peak of the new pixel's node", 0.773, 0.773, 0.830, V, , extracted, T1
   "Up step, room under the new pixel node's bound", -2.1, 46.3, 48.1, mV, "goal at least 0", extracted, T1
   "Up step, VOUT against its final direction", 0.37, 0.41, 0.49, mV, , extracted, T1
   "Down step, lowest SCAN", 0.525, 0.537, 0.538, V, "goal at least 0.40", extracted, T1
   "Down step, lowest node of the new pixel", 0.525, 0.537, 0.538, V, , extracted, T1
   "Down step, VOUT against its final direction", 0.18, 0.21, 0.29, mV, , extracted, T1
   "Down step, VOUT past its final value", 24.5, 24.5, 36.4, mV, "goal at most 20", extracted, T1

The down step settles last at every corner. The pixel node's room is
smallest at ss_cold, where the node peaks at 0.805 V, 2.1 mV above its bound,
and the overshoot of the down step is largest at ss_cold and ss_hot (36.4 and
35.8 mV). Both goals are missed (section 10).

3.4 Output level and trim
~~~~~~~~~~~~~~~~~~~~~~~~~

The trim figures are taken at 27 C at tt, ss_cold and ff_hot, each at 1.62 and
1.98 V, with the mismatch of the kit's models drawn by fixed seeds (sample k
by seed k). The trim covers these process corners only: at the kit's skewed
fs corner VOUT at 100 nA lies beyond the reach of code 0, and at sf some
mismatch samples lie beyond code 31, so the trim fails the 8 mV limit there.
In run M4 the row's 8 samples were the first 8 of the 30. The
kit draws mismatch in netlist order, and the schematics redrawn since then
list their devices in another order, so in run K1 they are other draws
(POISE design failures, note 11.18). Typical values
of the 30-sample rows are the mean at tt. The figures of each corner are given
in section 6. The figures are listed below.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"
   :widths: 36, 8, 8, 8, 6, 12, 10, 6

   "Output at 100 nA from 0.9 V after trim, tt, ss_cold and ff_hot at 27 C, 1.62 and 1.98 V, 8 samples", , , 6.05, mV, "at most 8", extracted, K1
   "Output at 100 nA from 0.9 V before trim, same runs", -109.7, , 123.7, mV, , extracted, K1
   "Output at 100 nA from 0.9 V after trim, same corners, 30 samples", , , 6.57, mV, , extracted, M4
   "Trim span, VOUT at code 31 less code 0 at 1.8 V, 30 samples", 292.5, 311.1, 332.4, mV, , extracted, M4
   "Trim step, the span over 31 codes", 9.43, 10.04, 10.72, mV, , extracted, M4
   "Trim reach beyond the untrimmed mean, with the row's 8 mV, tt, ss_cold and ff_hot", 7.4, 22.6, , sigmas, "goal at least 4.5", extracted, M4

3.5 Stability, start-up and supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sense loop is measured by a Tian probe between OTAOUT and VLOG with
position 8 held, so C_FF and the feedback device stay inside the loop, and the
buffer by a probe between its tap and its feedback input into 3 pF. The
supply-rejection testbench drives VDD with position 8 at 20 nA and reads the
rejection at VOUT and at VLOG. The figures are listed below.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"
   :widths: 36, 8, 8, 8, 6, 12, 10, 6

   "Sense-loop phase margin at 20 nA", 74.8, 76.8, 79.7, deg, "at least 50, goal at least 62.5", extracted, T1
   "Sense-loop phase margin at 5 uA", 63.6, 63.6, 69.8, deg, "at least 50, goal at least 62.5", extracted, T1
   "Sense-loop gain at 10 Hz, 20 nA", 41.8, 44.1, 44.1, dB, , extracted, T1
   "Sense-loop gain at 10 Hz, 5 uA", 31.2, 41.5, 41.5, dB, , extracted, T1
   "Buffer phase margin into 3 pF", 81.9, 87.6, 90.8, deg, "at least 55", schematic, T1
   "Buffer loop gain at 10 Hz", 70.4, 71.8, 71.9, dB, , schematic, T1
   "Buffer unity-gain frequency into 3 pF", 1.22, 1.60, 2.07, MHz, , schematic, T1
   "Buffer first-stage tail, source-drain voltage, position 8 at 20 nA", 0.384, 0.562, 0.633, V, , schematic, T1
   "Buffer first-stage tail, source-drain voltage, keep-alive slot", 0.287, 0.488, 0.547, V, , schematic, T1
   "Bias start-up after a supply ramp, the later of both ramps, on the IBUF line", 7.54, 10.18, 13.28, us, "at most 20", schematic, T1
   "Bias start-up after a 10 us supply ramp", 7.54, 10.18, 13.28, us, , schematic, T1
   "Bias start-up after a 1 ms supply ramp", 0.00, 0.00, 0.00, us, , schematic, T1
   "Bias core current of the kicked reference run", 0.679, 0.882, 1.166, uA, , schematic, T1
   "Supply current while scanning, photocurrents excluded, tt", , 30.7, , uA, "at most 120, goal at most 60", extracted, T1
   "Supply rejection at VOUT, worst of 10 Hz to 10 kHz (row supply_rejection)", 32.9, 38.9, 39.4, dB, "goal at least 50", extracted, T1
   "Supply rejection at VOUT, 10 Hz", 33.7, 41.7, 41.7, dB, , extracted, T1
   "Supply rejection at VOUT, 1 kHz", 33.7, 41.6, 41.7, dB, , extracted, T1
   "Supply rejection at VOUT, 10 kHz", 32.9, 38.9, 39.4, dB, , extracted, T1
   "Supply rejection at VOUT, 100 kHz", 20.5, 21.7, 22.1, dB, , extracted, T1
   "Supply rejection at VOUT, 1 MHz", 15.8, 15.8, 18.0, dB, , extracted, T1
   "Supply rejection at VLOG, worst of 10 Hz to 10 kHz", 38.1, 40.0, 40.4, dB, , extracted, T1

The supply rejection is worst at ss_hot and at 10 kHz at every corner. At
VLOG it is set by the sense OTA's output branches, whose channel-length
modulation lets the OTA's offset follow the supply. Between VLOG and VOUT
the output conductance of the weak-inversion level-shift sink turns the
supply dependence of the force tree's drop into a shift of VOUT, which costs
a further 0.9 to 5.2 dB (POISE design failures, notes 11.7 and 11.8).

3.6 Crosstalk and frame
~~~~~~~~~~~~~~~~~~~~~~~

Crosstalk is read 12 us into the slot of position 8 at 20 nA, after position 7,
with its fifteen neighbours at 5 uA against all sixteen at 20 nA, at 85 C. The
frame testbench scans one frame of sixteen currents from 20 nA to 5 uA in
scrambled order with ITRIM open, and compares VOUT 12 us into each slot with a
static reading of the same current on position 2. The 200 kHz frame testbench
scans the same frame at a 200 kHz pixel rate, with 5 us slots, and reads VOUT
4.5 us into each slot against the same static readings. The figures are
listed below.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"
   :widths: 36, 8, 8, 8, 6, 12, 10, 6

   "Crosstalk, scanned, tt, ss_hot and ff_hot at 85 C", 0.015, 0.024, 0.029, mV, "at most 4, stretch 2", extracted, T1
   "Crosstalk between operating points, same corners", , , below 0.001, mV, , extracted, T1
   "VOUT 12 us into the slot of position 8 at 20 nA, all pixels at 20 nA, 85 C", 1.086, 1.188, 1.289, V, , extracted, T1
   "Scanned frame against static readings, largest slot (rows frame_typical, frame)", 0.015, 0.022, 0.041, mV, "at most 3", extracted, T1
   "Scanned frame, difference in slot 0, which follows the open position 16", 0.011, 0.013, 0.015, mV, , extracted, T1
   "Scanned frame, slot of the largest difference", 1, 1, 1, , , extracted, T1
   "Frame at 200 kHz against static readings, largest slot (row frame_200k)", 0.30, 0.30, 0.84, mV, "goal at most 3", extracted, K1
   "Frame at 200 kHz, difference in slot 0", 0.055, 0.121, 0.836, mV, , extracted, K1
   "Frame at 200 kHz, slot of the largest difference", 0, 1, 1, , , extracted, K1

At 200 kHz the largest difference lies in slot 0 at ss_hot and ff_hot, where
VOUT comes from the keep-alive level of the open position 16, and in slot 1
at tt and ss_cold.

3.7 Noise
~~~~~~~~~

The noise is an estimate from ngspice's small-signal noise analysis, because
ngspice has no periodic noise analysis and its devices make no noise in a
transient. Section 9 gives the method. The figures are for one sample of VOUT
with position 8 held, so they include every noise source of the front end up
to the loop's own bandwidth, and for the mean of 30 frames and the pulse band
of 0.5 to 5 Hz after sampling once a frame. The figures are listed below for
tt and ss_hot, where typical is tt.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"
   :widths: 36, 8, 8, 8, 6, 12, 10, 6

   "Noise of one sample at 20 nA, at VOUT", 0.389, 0.389, 0.459, mV rms, , extracted, T1
   "Noise of one sample at 20 nA, in % of the current", 1.036, 1.036, 1.041, %, , extracted, T1
   "VOUT step of a 1 % change of 20 nA", 0.374, 0.374, 0.438, mV, , extracted, T1
   "Noise of the mean of 30 frames at 20 nA, at VOUT", 0.0945, 0.0945, 0.108, mV rms, , extracted, T1
   "Noise of the mean of 30 frames at 20 nA, in % of the current", 0.246, 0.252, 0.252, %, , extracted, T1
   "Noise in the pulse band at 20 nA, at VOUT", 44.6, 44.6, 49.9, uV rms, , extracted, T1
   "Noise in the pulse band at 20 nA, in % of the current", 0.113, 0.119, 0.119, %, , extracted, T1
   "Local slope at 20 nA, from the transfer", 86.5, 86.5, 101.4, mV/decade, , extracted, T1
   "-3 dB point of the transfer at 20 nA", 0.222, 0.272, 0.272, MHz, , extracted, T1
   "Small-signal time constant at 20 nA, from the -3 dB point", 0.585, 0.585, 0.718, us, , extracted, T1
   "Shot-noise floor at 20 nA, sqrt(q / (tau I))", 0.334, 0.370, 0.370, %, , extracted, T1
   "Noise of one sample at 100 nA, at VOUT", 0.375, 0.375, 0.429, mV rms, , extracted, T1
   "Noise of one sample at 100 nA, in % of the current", 0.957, 0.982, 0.982, %, , extracted, T1
   "VOUT step of a 1 % change of 100 nA", 0.380, 0.380, 0.446, mV, , extracted, T1
   "Noise of the mean of 30 frames at 100 nA, at VOUT", 0.0925, 0.0925, 0.104, mV rms, , extracted, T1
   "Noise of the mean of 30 frames at 100 nA, in % of the current", 0.232, 0.242, 0.242, %, , extracted, T1
   "Local slope at 100 nA, from the transfer", 87.9, 87.9, 103.2, mV/decade, , extracted, T1
   "-3 dB point of the transfer at 100 nA", 0.955, 1.16, 1.16, MHz, , extracted, T1
   "Small-signal time constant at 100 nA, from the -3 dB point", 0.137, 0.137, 0.167, us, , extracted, T1
   "Shot-noise floor at 100 nA, sqrt(q / (tau I))", 0.310, 0.342, 0.342, %, , extracted, T1
   "Noise of one sample at 1 uA, at VOUT", 0.349, 0.349, 0.394, mV rms, , extracted, T1
   "Noise of one sample at 1 uA, in % of the current", 0.834, 0.858, 0.858, %, , extracted, T1
   "VOUT step of a 1 % change of 1 uA", 0.405, 0.405, 0.471, mV, , extracted, T1
   "Noise of the mean of 30 frames at 1 uA, at VOUT", 0.0889, 0.0889, 0.0992, mV rms, , extracted, T1
   "Noise of the mean of 30 frames at 1 uA, in % of the current", 0.210, 0.218, 0.218, %, , extracted, T1
   "Noise in the pulse band at 1 uA, at VOUT", 43.4, 43.4, 48.1, uV rms, , extracted, T1
   "Noise in the pulse band at 1 uA, in % of the current", 0.102, 0.107, 0.107, %, , extracted, T1
   "Local slope at 1 uA, from the transfer", 93.7, 93.7, 108.9, mV/decade, , extracted, T1
   "-3 dB point of the transfer at 1 uA", 3.14, 3.83, 3.83, MHz, , extracted, T1
   "Small-signal time constant at 1 uA, from the -3 dB point", 0.0415, 0.0415, 0.0507, us, , extracted, T1
   "Shot-noise floor at 1 uA, sqrt(q / (tau I))", 0.178, 0.196, 0.196, %, , extracted, T1
   "Noise of one sample at 5 uA, at VOUT", 0.340, 0.340, 0.380, mV rms, , extracted, T1
   "Noise of one sample at 5 uA, in % of the current", 0.739, 0.754, 0.754, %, , extracted, T1
   "VOUT step of a 1 % change of 5 uA", 0.449, 0.449, 0.512, mV, , extracted, T1
   "Noise of the mean of 30 frames at 5 uA, at VOUT", 0.0875, 0.0875, 0.0973, mV rms, , extracted, T1
   "Noise of the mean of 30 frames at 5 uA, in % of the current", 0.189, 0.194, 0.194, %, , extracted, T1
   "Local slope at 5 uA, from the transfer", 103.9, 103.9, 118.5, mV/decade, , extracted, T1
   "-3 dB point of the transfer at 5 uA", 1.57, 2.09, 2.09, MHz, , extracted, T1
   "Small-signal time constant at 5 uA, from the -3 dB point", 0.0760, 0.0760, 0.102, us, , extracted, T1
   "Shot-noise floor at 5 uA, sqrt(q / (tau I))", 0.0561, 0.0649, 0.0649, %, , extracted, T1
   "Noise at 20 nA against its shot-noise floor (rows noise_floor, noise_floor_goal)", 2.80, 2.80, 3.12, , "at least 1, goal at most 2.0", extracted, T1

3.8 Model
~~~~~~~~~

The figures of the Verilog-A model are listed below. The figures of the model,
the records, the reset test and the routed sequencer name their own runs.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"
   :widths: 36, 8, 8, 8, 6, 12, 10, 6

   "Model against transistors over the static sweep, tt (row model_agreement)", , 0.033, , mV, "at most 8", model, T1
   "Model against transistors on the settle sequence and a scrambled frame, 1 to 12 us into each slot, tt (row model_dynamic)", , 13.5, , mV, "goal at most 40", model, T1

3.9 Sequencer
~~~~~~~~~~~~~

The figures of the sequencer are listed below.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"
   :widths: 36, 8, 8, 8, 6, 12, 10, 6

   "Failed checks of the self-checking testbench", , 0, , , 0, RTL, T1
   "Outputs unknown or wrong during and after reset, RTL and gate-level netlist in Icarus", , 0, , , 0, "RTL, gates", T1
   "Routing, DRC and antenna violations of the routed sequencer", , 0, , , 0, layout, T1
   "Worst setup slack, slow and fast corners, 5 % derate, CLK at 100 ns", , 77.26, , ns, "at least 0", layout, T1
   "Worst hold slack, slow and fast corners, 5 % derate", , 0.139, , ns, "at least 0", layout, T1
   "Clock to SEL and FRAME, slow corner, 50 fF", 1.72, , 2.49, ns, , layout, T1
   "Clock to SEL and FRAME, fast corner, 50 fF", 0.59, , 0.86, ns, , layout, T1
   "Die area of the routed sequencer", , "2,969.2", , um2, , layout, T1
   "Standard cells of the routed sequencer", , 116, , , , layout, T1

4 Typical performance curves
----------------------------

The curves below are drawn by scripts/plots.py (`make plots`) from the run
folders that the sign-off command leaves, and each caption names its run.

.. figure:: curve_transfer.png
   :alt: VOUT against pixel current at four corners

   VOUT against the current of position 8 at code 16, with the slope of the
   least-squares line at each corner. Run T1, extracted.

.. figure:: curve_settle.png
   :alt: Down and up steps while scanning

   The down step onto position 2 (left) and the up step onto position 3
   (right) while scanning at 50 kHz, at tt (solid) and ss_hot (dashed). The
   lower plots show SCAN, the new pixel's node and its select line. Run T1,
   extracted.

.. figure:: curve_loop.png
   :alt: Sense-loop gain at 20 nA and 5 uA

   Gain and phase of the sense loop at 20 nA and 5 uA, tt. Run T1, extracted.

.. figure:: curve_noise.png
   :alt: Output noise density at three currents

   Noise density at VOUT at 20 nA, 100 nA and 5 uA, tt, with the
   photocurrent's shot noise added. Run T1, extracted.

.. figure:: curve_trim.png
   :alt: Output at 100 nA before and after trim

   VOUT at 100 nA before trim (code 16) and after trim, 30 mismatch samples at
   tt, ss_cold and ff_hot, 27 C. Each column gives the corner, the supply and
   the number of samples. Run M4, extracted.

.. figure:: curve_frame.png
   :alt: One scanned frame at tt

   One scanned frame at tt with the currents of each slot in nA, against the
   static VOUT of the same currents read 28 us into each step of a held
   sweep. Run T1, extracted.

5 Sequencer timing
------------------

The sequencer holds one token in a 17-bit register. On each rising edge of CLK
the token moves from position k to position k + 1, and from position 16 back
to position 0, so at 50 kHz each position is selected for a 20 us slot and a
frame lasts 340 us. FRAME is high while position 0 is selected. SEL changes
only on a rising edge of CLK, and the select gates of each steering slice make
the new path before they break the old one.

RST_N low forces position 0 at once. The token and HOLD registers take RST_N
itself as their asynchronous reset, and they are held at position 0 until a
two-flop synchroniser releases them, so position 0 stays selected until the
third rising edge after RST_N rises. A reset derived from the synchroniser's
output would start low in a two-state simulator and never show the falling
edge that sets the token (POISE design failures, note 9.5). HOLD passes
through its own two-flop synchroniser. After HOLD rises the token still moves
on the next two rising edges and then stops, and after HOLD falls it stays for
two more edges and moves on the third. The settle and frame testbenches time
their held slots by this rule.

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

In the field, position 16 carries only the bias block's keep-alive of 1.3 to
2.1 nA, which keeps VLOG near its 20 nA level during the trim slot so that
slot 0 starts from a settled loop. The results of the production trim over 30
mismatch samples (run M4) are listed below, as mean, sigma and extremes before
trim and the worst after. The range left is the smallest distance over the
samples from 0.9 V to VOUT at code 0 (below) and at code 31 (above), at
1.8 V.

.. csv-table::
   :header: "Corner", "VDD (V)", "Before trim, mean (mV)", "Sigma (mV)", "Extremes (mV)", "After trim, worst (mV)", "Codes", "Range left below, above (mV)"
   :widths: 10, 8, 13, 10, 17, 13, 10, 19

   tt, 1.62, 7.7, 7.1, -9.0 to 26.2, 6.56, 13 to 17, "140.5, 137.3"
   tt, 1.98, 10.7, 7.1, -6.0 to 29.2, 5.14, 13 to 17, "140.5, 137.3"
   ss_cold, 1.62, -93.6, 7.3, -110.7 to -74.7, 6.57, 23 to 27, "245.0, 38.0"
   ss_cold, 1.98, -91.0, 7.3, -108.1 to -72.1, 6.21, 23 to 27, "245.0, 38.0"
   ff_hot, 1.62, 109.1, 7.0, 92.8 to 127.2, 6.46, 3 to 6, "35.3, 236.7"
   ff_hot, 1.98, 112.8, 7.1, 96.6 to 130.8, 5.62, 3 to 6, "35.3, 236.7"

Every one of the 180 runs met the specification's 8 mV (6.57 mV at worst), and
no sample used an end code. The reach of the trim beyond the untrimmed mean,
counting the row's 8 mV, is 22.6, 9.3 and 8.1 untrimmed sigmas at tt, ss_cold
and ff_hot at 1.62 V (doc/corners.rst, section 3).

The offset testbench of the same run holds position 8 at 100 nA, with every
pixel at 100 nA and code 16, at each corner's own supply and temperature. Its
figures over the 30 samples are listed below as mean, sigma and extremes. The
sense OTA's offset moves VOUT one for one. Its sigma of 3.3 to 3.6 mV meets the
goal of 5 mV, and the level shift (sigma 6.1 mV) is now the largest part of
the spread before trim.

.. csv-table::
   :header: "Corner", "Sense OTA, SCAN - VREF (mV)", "Buffer, VFB - VLOG (mV)", "Level shift, VOUT - VFB (mV)", "Shift current over buffer bias current", "Level shift over shift current (kohm)"
   :widths: 10, 18, 18, 18, 18, 18

   tt, "0.8, 3.28, -6.8 to 7.2", "-4.8, 3.81, -12.5 to 2.8", "301.2, 6.06, 288.9 to 316.0", "1.066, 0.012, 1.044 to 1.087", "320.1, 3.4, 312.9 to 327.0"
   ss_cold, "0.7, 3.39, -7.2 to 7.2", "-3.9, 3.89, -11.6 to 3.9", "257.6, 6.06, 245.2 to 272.5", "1.098, 0.015, 1.072 to 1.123", "345.3, 4.3, 336.3 to 354.0"
   ff_hot, "1.1, 3.61, -7.2 to 8.8", "-6.1, 3.76, -13.7 to 1.4", "349.9, 6.03, 337.8 to 364.8", "1.038, 0.010, 1.020 to 1.055", "289.1, 2.6, 283.7 to 294.3"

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
between them. The sense amplifier drives VLOG with a limited sinh of its
input, whose small-signal transconductance is the tail current over the input
swing, whose current grows exponentially with the input on the expansion
scale, as a class-AB output does, and which stops at the tail current. For a
large expansion scale it reduces to the tanh of a class-A amplifier. For
small steps the loop is a lag whose time constant falls with the current,
C_FF S / (I ln 10) at low currents. The model document (doc/model.rst) gives
the equations.

The model's parameters are fitted at each corner from block runs of the
transistors: a static sweep at 4 points a decade, small steps at five
currents and the two large steps. The parameters fitted at tt in run T1 are
listed below, with the mean delay of each step on the model and on the
transistors (a step that overshoots reads negative).

.. csv-table::
   :header: "Parameter", "Value", "Unit"
   :widths: 60, 25, 15

   "V0, VOUT at 100 nA, code 16", 0.9086, V
   "S, slope", 85.4, mV/decade
   "Specific current of B(I)", 29.0, uA
   "B at 5 uA", -13.7, mV
   "Trim step", 10.01, mV
   "Keep-alive into position 16", 1.66, nA
   "Capacitance of SCAN, with the selected pixel", 245, fF
   "Capacitance from VLOG to SCAN", 293, fF
   "Capacitance of VLOG", 566, fF
   "Largest sense amplifier current", "1,232", nA
   "Input swing of the sense amplifier for tanh(1)", 183, mV
   "Expansion scale of the limited sinh, at the fit's ceiling", "10,000", mV
   "Mean delay of a small step to 20 nA, model and transistors", "0.72, 0.79", us
   "Mean delay of a small step to 80 nA, model and transistors", "0.28, 0.27", us
   "Mean delay of a small step to 320 nA, model and transistors", "0.17, 0.15", us
   "Mean delay of a small step to 1.25 uA, model and transistors", "0.14, 0.12", us
   "Mean delay of a small step to 5 uA, model and transistors", "0.13, 0.11", us
   "Mean delay of the 5 uA to 20 nA step, model and transistors", "0.066, 0.057", us
   "Mean delay of the 20 nA to 5 uA step, model and transistors", "0.18, 0.17", us

The fit put the expansion scale at its ceiling of 10 V, where the limited
sinh is the tanh of a class-A amplifier with a 1.23 uA limit. On these
records the class-AB output's growth is not needed to follow the transistors
within the dynamic goal, and the down step no longer overshoots enough to
read a negative delay.

The model agrees with the transistors on the static sweep within the figure
of section 3.8, on the logfit points that lie between the fitted ones. On the
settle sequence and on one scrambled frame with ITRIM open, read 1, 2, 4 and
12 us into each slot, the largest difference is the dynamic figure of the same
section. It lies 1 us into a slot of position 0 in the frame run, which
follows the open position 16, and the settle sequence alone reads 9.2 mV
(run T1, tt). The bound of 40 mV was set on the circuit of commit 0f056c0, on
which the same model with every fitted capacitance halved read 73.0 mV
(`signoff sim signoff/poise.toml model --corner tt` on a copy). The first
slot after reset is compared too, because the scanned testbenches hold SEL0
high at their operating point, as RST_N holds position 0 from power-up
(POISE design failures, note 9.5).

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

`scan_core` is drawn by layout/scan_core.tcl with Magic's device generators,
and every device size is in the table at the top of the script. The 17 slices
sit in a row under the SCAN bus (metal 3, 0.5 um wide), with the VDD, REFLINE
and VSS rails below them, so no select line crosses SCAN and REFLINE is metal
only. The sense amplifier lies to the right of the slices, beside the
feedback device's n-well and away from the bus. The feedback device has its
own n-well tapped to SCAN inside a VSS guard ring, with C_FF above it (top
plate on SCAN) and the common-mode resistors RX and RY below it as res_high_po
snakes. The input pair is common-centroid over four columns, each with
shorted dummies at both ends, and SCAN reaches its gates on metal 4 from the
feedback device's source bar. The loads sit between their output copies, also
with shorted dummies at both ends, and the tail fingers surround the bias
diode. C_C is four MIM units in parallel, because the kit's cell stops at
30 um, and lies over the output devices and the tail with no metal 3 under
it. Nets shared between the columns cross on metal 3 in a band above the
rails. Every port is labelled on metal in the top cell. `out_buffer`, `bias`
and the sequencer are not drawn in this macro.

.. figure:: scan_core_layout.png
   :alt: Layout of scan_core

   `scan_core`, rendered from its GDS by scripts/render_layout.py
   (`make doc/scan_core_layout.png`).

.. figure:: log_amp_schematic.png
   :alt: Schematic of log_amp

   `log_amp`, the sense amplifier and feedback device drawn in the layout
   above, rendered from xschem/log_amp.sch by xschem and rsvg-convert.

The figures of the drawn core are listed below. The area, DRC and LVS come
from `signoff run signoff/core.toml` in run T1, and SCAN's capacitance was
summed from that run's extracted netlist. The figures of the core alone come
from its own testbench on the extracted netlist, with the sense OTA current
from the bias block, in the same run. The sign-off row loop_margin_20n asks
for at least 50 degrees.

.. csv-table::
   :header: "Figure", "Min", "Typ", "Max", "Unit", "Run"
   :widths: 50, 10, 10, 10, 8, 12

   "Area of `scan_core`", , "20,946", , um2, T1
   "DRC errors, Magic full rules and the kit's KLayout deck", , 0, , , T1
   "LVS against the schematic, 287 devices and 41 ports", , match, , , T1
   "SCAN capacitance in the extracted netlist, total", , 173.3, , fF, T1
   "SCAN capacitance to VSS", , 126.1, , fF, T1
   "SCAN capacitance to VLOG", , 23.2, , fF, T1
   "Sense-loop phase margin on the core alone, position 8 at 20 nA, tt, ss_hot, ff_hot (row loop_margin_20n)", 76.8, 76.8, 79.7, deg, T1
   "Sense-loop gain at 10 Hz on the core alone, same corners", 41.8, 44.1, 44.1, dB, T1
   "Time both switch gates of slice 8 sit below 1.4 V around a rising select edge", 0, 0, 0, ns, T1
   "Time both switch gates of slice 8 sit below 1.4 V around a falling select edge", 0, 0, 0, ns, T1

SCAN's extracted capacitance is held at 176 fF or less (the POISE
architecture, section 13.4). Of its 173.3 fF the feedback device's n-well
carries 43 fF and the pair's gates with their metal-4 link 12 fF, each found
by extracting a copy of the layout of commit 61037eb, which run T1 also
extracted, with that part disconnected. The drawn core adds about 18 mV to
the down-step overshoot at tt against the schematic (POISE design failures,
notes 11.3 and 11.6).

9 Noise
-------

ngspice has no periodic noise analysis, and its devices make no noise in a
transient, so the noise of the scanned output is estimated from a
small-signal noise analysis of the whole circuit. The noise testbench
(bench/noise.sp) holds position 8, whose photocurrent comes from the input
source of the analysis, with the other pixels at 100 nA. It runs the analysis
from 0.1 Hz to 1 GHz at 20 points a decade at 20 nA, 100 nA, 1 uA and 5 uA,
with ngspice's sparse solver, since ngspice runs no noise analysis under KLU.
scripts/noise.py then computes the figures of section 3.7 in the steps below.

1. The transfer ``|H|`` from the photocurrent to VOUT is the output density
   over the input-referred density. Its -3 dB point gives the small-signal
   time constant tau, and its value at 0.1 Hz gives the local slope and the
   VOUT step of a 1 % change in current, ``|H|`` I ln 1.01. The local slope
   differs from the fitted slope of section 3.2 by up to 14 % at tt, most at
   5 uA.
2. An ideal current source makes no noise in ngspice, so the photocurrent's
   shot noise, 2 q I through ``|H|^2``, is added to the output density.
3. The density is integrated from 0.1 Hz to 1 GHz. Each pixel is sampled once
   a frame, every 340 us, so all of the front end's noise above the frame
   rate folds into each sample and must be counted. The upper limit is at
   least ten times the -3 dB point at every current, or the script fails. The
   lower limit is a decade below the slowest modulation of the records
   (1 Hz), and noise below it is taken as drift.
4. The figure in % of the current is the rms output over ``|H|`` I.
5. The mean of N samples taken one frame apart weights the density by
   (sin(pi f N T) / (N sin(pi f T)))^2 below the frame rate, and by 1 / N
   above it. N is 30 frames (10.2 ms), which passes the pulse band.
6. The floor is the shot noise of the photocurrent and the feedback device,
   2 q I each through a single pole with the measured tau, which gives
   sqrt(q / (tau I)) in % of the current. A figure below the floor would be a
   measurement error, so the row noise_floor holds the ratio at 1 or more at
   20 nA. The project's goal holds it at 2.0 or less.
7. The pulse band is 0.5 to 5 Hz after sampling once a frame. Its variance is
   the density integrated over the band plus the variance of one sample
   folded into it, that variance times 9 Hz over the frame rate of
   1 / 340 us. It is given at 20 nA and 1 uA, at VOUT and in % of the current.

The noise analysis counts the poly resistors of the kit, whose models make
thermal noise (the filter resistor XRSHIFT is listed among the contributors
below). VREF and REFLINE come from ideal sources behind their 10 ohm pads, so
the noise of the reference that drives VREF is not included. It reaches VOUT
as the sense OTA's own input noise does.

The largest contributors to one sample at 20 nA are listed below, as rms at
VOUT and as share of the variance, including the photocurrent's shot noise,
from run T1. Devices of the extracted core are named by their schematic
counterparts, and their fingers are summed, as are the units of an arrayed
device. scripts/noise.py writes the whole list into noise_contributors.txt in
each run folder.

.. csv-table::
   :header: "Device", "Block", "Function", "tt (mV rms)", "tt (%)", "ss_hot (mV rms)", "ss_hot (%)"
   :widths: 12, 12, 32, 11, 11, 11, 11

   "XMSINK[3:0]", out_buffer, "level-shift sink, four units together", 0.211, 29.4, 0.251, 29.9
   XMSHIFT, out_buffer, "level-shift sink diode", 0.116, 8.9, 0.130, 8.0
   XRSHIFT, out_buffer, "shift-sink filter resistor, res_high_po", 0.103, 7.1, 0.119, 6.8
   IPIX, pixel, "photocurrent, 2 q I added", 0.090, 5.3, 0.095, 4.3
   XMFB, log_amp, "feedback device, 50 fingers", 0.088, 5.1, 0.095, 4.3
   "XRZERO[13:0]", out_buffer, "Miller zero resistor, 14 segments together", 0.078, 4.0, 0.089, 3.8
   XMLX, log_amp, "OTA load on X", 0.076, 3.8, 0.078, 2.9
   XMLY, log_amp, "OTA load on Y", 0.075, 3.7, 0.076, 2.7
   XMIP, log_amp, "OTA input on SCAN, 4 fingers", 0.067, 2.9, 0.072, 2.5
   XMIN, log_amp, "OTA input on VREF, 4 fingers", 0.065, 2.8, 0.070, 2.3
   XM3, bias, "pfet mirror diode of the core", 0.061, 2.5, 0.071, 2.4
   XMMIRO, out_buffer, "first-stage mirror, output side", 0.055, 2.0, 0.061, 1.8
   XMSECOND, out_buffer, "second-stage amplifier", 0.054, 1.9, 0.060, 1.7
   XMOX, log_amp, "OTA output copy onto OTAOUT", 0.053, 1.8, 0.057, 1.5
   XMOY, log_amp, "OTA output copy into MPD", 0.053, 1.8, 0.055, 1.4
   XMSENSE, out_buffer, "sense tree switches, mostly the five in the path of code 16", 0.047, 1.4, 0.140, 9.4
   XMINM, out_buffer, "first-stage input on VFB", 0.046, 1.4, 0.056, 1.5
   XMINP, out_buffer, "first-stage input on VLOG", 0.045, 1.4, 0.052, 1.3
   "XRSTEP[30:0]", out_buffer, "level-shift string, 31 steps together", 0.045, 1.3, 0.051, 1.2
   XMMIRD, out_buffer, "first-stage mirror, diode side", 0.044, 1.3, 0.048, 1.1

The level shift leads. Its sink units, their diode and the filter resistor
on their gates give 45 % of the variance at tt and ss_hot, 0.26 mV rms at tt.
The shift current flows through the string to VOUT without passing the sense
loop. The sink units' own noise reaches VOUT unfiltered, and the gate filter
passes the noise of the diode, of XM10 and of the bias core below its corner
of 54 to 67 kHz, while one sample collects noise up to the loop's bandwidth. The sense OTA's pair, loads and output copies give 17 % at
tt, about 0.16 mV, and its mirror MPD and MPO with the resistors RX and RY
another 3.5 %. The shot noise of the photocurrent and of the feedback device
gives 10 %. The buffer's Miller zero resistor and its two stages give 12 %,
and the bias core 6 %. At ss_hot the sense tree adds 9 %. Its minimum-size
switches lie in series with the buffer's feedback input, and their channel
resistance is highest at ss and 1.62 V. None of these parts depends on the
photocurrent, so the output noise falls only from 0.389 to 0.340 mV rms
from 20 nA to 5 uA at tt, while the figure in % of the current falls more
where the slope is steeper. One sample at 20 nA stands 2.80 times above its
floor at tt and 3.12 times at ss_hot, against the goal of 2.0
(section 10).

The mean of 30 frames is quieter than one sample by a factor of 4.1 at 20 nA
and tt, not the 5.5 of white noise, because the noise below the frame rate,
mostly flicker noise, does not fall with averaging. A 1 % modulation moves
VOUT by about the noise of one sample at 20 nA, by four times the noise of
the mean of 30 frames, which gives 98 values a second, and by eight times
the noise in the pulse band. The multi-frame records of section 7 carry no
noise, so their recovered modulation and their leak from other pixels are to
be read against the noise of the mean of 30 frames.

10 Limitations
--------------

- On a 5 uA to 20 nA step VOUT passes its final value by 24.5 mV at tt and
  by up to 36.4 mV at ss_cold (section 3.3), against the project's goal of
  20 mV. The sizing of the sense OTA brought the overshoot to 18.4 mV at
  ss_cold on the schematic, and the drawn core adds about 18 mV at tt (POISE
  design failures, notes 11.3 and 11.6). The settling figure includes the
  overshoot.
- On the up step at ss_cold the new pixel's node peaks at 0.805 V, 2.1 mV
  above its bound of SCAN's peak plus 0.05 V (section 3.3). The schematic
  kept 6 mV under the bound, which the drawn core loses. The node stays well
  below VDD, so the photodiode is not forward-biased.
- The supply rejection at VOUT from 10 Hz to 10 kHz is 32.9 dB at ss_hot and
  at most 39.4 dB at any corner, against the project's goal of 50 dB, and it
  falls to 15.8 to 18.0 dB at 1 MHz (section 3.5). The sense OTA's output
  branches carry the supply into VLOG, and the level-shift sink's output
  conductance carries it on into VOUT (POISE design failures, notes 11.7 and
  11.8).
- One sample at 20 nA carries 2.80 times the noise of its shot-noise floor at
  tt and 3.12 times at ss_hot, against the project's goal of 2.0. The
  level-shift sink, its diode and its filter resistor give 45 % of the
  variance (section 9).
- The trim range (section 3.4) meets the specification's plus or minus
  120 mV, but not the plus or minus 140 mV in steps of at most 9 mV of the
  POISE architecture, section 5. Only 15 steps lie above code 16, so the step
  had to grow to reach 120 mV upwards.
- The trim fails the 8 mV limit at the kit's skewed fs corner, and for some
  mismatch samples at sf (section 3.4).
- The feedback element is pfet_01v8_lvt and not the specification's
  pfet_01v8. With its source and well tied, pfet_01v8 needs 0.46 to 1.00 V of
  source-gate voltage between 20 nA and 5 uA over the corners (POISE
  architecture, section 3), which would put VLOG below ground at any line
  voltage that an nfet_01v8 switch passes at 1.62 V. The low-threshold device
  has the same oxide, well and connection.
- The sense OTA runs far faster than the input pole at 20 nA, not near it as
  the specification words it. C_FF from VLOG to SCAN adds a zero to the
  loop's feedback factor, so the fast OTA keeps more than 60 degrees of
  margin at 20 nA and at 5 uA (run T1, section 3.5), and less between them
  on the extracted core. A 5 uA to 20 nA step settles with the time constant
  C_FF / g_s. With the OTA near the input pole the same step took 10 to 13 us
  at ss_hot by hand calculation (POISE design review, finding 1), against the
  12 us limit.
- SCAN carries far more extracted wiring and well capacitance (section 8)
  than the 20 fF budgeted for wiring in the POISE architecture, section 4.
  Extraction is capacitance only.
- The noise figures are estimates from a small-signal analysis at a held
  position, not from a scanned transient, and the model's records carry no
  noise. One sample at 20 nA carries about as much noise as the VOUT step of
  a 1 % change in current, so a 1 % pulse must be read from the mean of
  several frames or from the pulse band (section 9).
- The supply current is simulated at tt only, and the trim at 27 C only.
- The ff_hot corner runs at 1.98 V, the top of the specification's supply,
  which lies 30 mV beyond the 1.95 V up to which the kit models its 1.8 V
  devices and times its sky130_fd_sc_hd fast library. At that corner the
  select drivers and gates of all 17 slices, the five TRIM inverters and the
  start-up device of `bias` see 1.98 V across gate or drain. The figures at
  ff_hot are simulated beyond the model range, and the kit gives no
  reliability figure there.
