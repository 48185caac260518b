.. ==============================================================================
.. corners.rst
.. Crossed corners, mismatch and margins of POISE
.. ==============================================================================

POISE corners, mismatch and margins
===================================

POISE is signed off on its schematic netlists at the four corners of the
specification's limits: tt, ss_cold and ss_hot (ss, 1.62 V, res and cap high,
-20 and 85 C) and ff_hot (ff, 1.98 V, 85 C, res and cap low). Three blocks
rest on a ratio of res_high_po resistors against transistors: the bias (a beta
multiplier on res_high_po), the level shift (the bias current through the
res_high_po string) and the buffer's zero (a res_high_po resistor against
gm2). The corners below cross process against supply, temperature and the
passives, and 30 mismatch samples cover the trim and the two amplifier
offsets. Both sweeps are make targets outside CI, and their results are
recorded here, failures included. Every figure is simulated on the schematic
netlists, with junction areas and estimated wire loads.

1 Runs
------

The runs that made the figures of this document are listed below. CPU time is
user plus system time of the whole make target on this machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Design
     - CPU time
     - Wall time
   * - C0
     - `make crossings`
     - commit 9f63947
     - 566 s
     - 4 min 49 s
   * - C1
     - `make crossings`
     - commit a1ede0a
     - 613 s
     - 5 min 8 s
   * - M1
     - `make mismatch`
     - commit a1ede0a
     - 2853 s
     - 23 min 50 s
   * - S1
     - `signoff sim signoff/poise.toml buffer logfit loop startup --corner tt,ss_cold,ss_hot,ff_hot -j 2`
     - commit a1ede0a
     - not timed
     - not timed
   * - S2
     - `signoff sim signoff/poise.toml settle --corner tt,ss_cold,ss_hot,ff_hot -j 2`
     - commit a1ede0a
     - not timed
     - not timed
   * - S3
     - `signoff sim signoff/poise.toml supply --corner tt`
     - commit a1ede0a
     - not timed
     - not timed
   * - S4
     - `signoff sim signoff/poise.toml frame --corner tt,ss_hot -j 2`
     - commit a1ede0a
     - not timed
     - not timed
   * - B0
     - `signoff sim signoff/poise.toml buffer --corner tt,ss_cold,ss_hot,ff_hot` and `signoff sim signoff/poise.toml trim --corner ff_hot`
     - commit 9f63947
     - not timed
     - not timed

`make crossings` runs `signoff sim sweeps/crossings.toml loop logfit buffer
startup` at the eight crossings with two ngspice processes, and `make
mismatch` runs `signoff sim sweeps/mismatch.toml trim offset --corner
tt,ss_cold,ff_hot --samples 30`, also on two. The figures marked README are
those of the full sign-off run on commit 06cb1cd listed in the README, whose
circuit is that of commit 9f63947.

2 Crossed corners
-----------------

The crossings are defined in sweeps/crossings.toml, which includes the
sign-off configuration and adds only corners. They are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Res and cap
   * - ff_cold_low
     - ff
     - 1.62
     - -20
     - low
   * - ss_hot_high
     - ss
     - 1.98
     - 85
     - high
   * - sf_low
     - sf
     - 1.62
     - 27
     - typical
   * - fs_low
     - fs
     - 1.62
     - 27
     - typical
   * - ss_rclow_cold
     - ss
     - 1.62
     - -20
     - low
   * - ss_rclow_hot
     - ss
     - 1.62
     - 85
     - low
   * - ff_rchigh_cold
     - ff
     - 1.98
     - -20
     - high
   * - ff_rchigh_hot
     - ff
     - 1.98
     - 85
     - high

`make crossings` runs the shortest bench of each block at every crossing: loop
and logfit for the scan core (logfit also holds the level shift), buffer for
the output buffer and startup for the bias. The loop bench also runs at the
passive crossings, because the sense OTA's tail is a copy of the bias current.
The results are given below. The logfit figure lists the log conformity, the
lowest drain voltage of the level-shift sink over the sweep, and VOUT at 5 uA
and at 20 nA (code 16, before trim). The startup figure lists the start-up
time and the bias-core current of the kicked reference.

.. list-table::
   :header-rows: 1
   :widths: 12 10 16 40 14 8

   * - Block
     - Bench
     - Crossing
     - Figure
     - Limit
     - Run
   * - scan_core
     - loop
     - ff_cold_low
     - 70.5 deg at 20 nA, 69.1 deg at 5 uA
     - at least 50 deg
     - C1
   * - scan_core
     - loop
     - ss_hot_high
     - 75.6 deg at 20 nA, 67.4 deg at 5 uA
     - at least 50 deg
     - C1
   * - scan_core
     - loop
     - sf_low
     - 71.6 deg at 20 nA, 69.0 deg at 5 uA
     - at least 50 deg
     - C1
   * - scan_core
     - loop
     - fs_low
     - 74.5 deg at 20 nA, 70.0 deg at 5 uA
     - at least 50 deg
     - C1
   * - scan_core
     - loop
     - ss_rclow_cold
     - 68.5 deg at 20 nA, 68.4 deg at 5 uA
     - at least 50 deg
     - C1
   * - scan_core
     - loop
     - ss_rclow_hot
     - 76.6 deg at 20 nA, 62.6 deg at 5 uA
     - at least 50 deg
     - C1
   * - scan_core
     - loop
     - ff_rchigh_cold
     - 69.0 deg at 20 nA, 73.2 deg at 5 uA
     - at least 50 deg
     - C1
   * - scan_core
     - loop
     - ff_rchigh_hot
     - 76.9 deg at 20 nA, 69.1 deg at 5 uA
     - at least 50 deg
     - C1
   * - scan_core, level shift
     - logfit
     - ff_cold_low
     - 5.43 mV, sink 0.409 V, VOUT 0.701 to 0.898 V
     - at most 6 mV
     - C1
   * - scan_core, level shift
     - logfit
     - ss_hot_high
     - 3.76 mV, sink 0.417 V, VOUT 0.834 to 1.093 V
     - at most 6 mV
     - C1
   * - scan_core, level shift
     - logfit
     - sf_low
     - 3.95 mV, sink 0.257 V, VOUT 0.594 to 0.815 V
     - at most 6 mV
     - C1
   * - scan_core, level shift
     - logfit
     - fs_low
     - 5.03 mV, sink 0.516 V, VOUT 0.909 to 1.130 V
     - at most 6 mV
     - C1
   * - scan_core, level shift
     - logfit
     - ss_rclow_cold
     - 5.14 mV, sink 0.206 V, VOUT 0.504 to 0.699 V
     - at most 6 mV
     - C1
   * - scan_core, level shift
     - logfit
     - ss_rclow_hot
     - 3.95 mV, sink 0.385 V, VOUT 0.837 to 1.094 V
     - at most 6 mV
     - C1
   * - scan_core, level shift
     - logfit
     - ff_rchigh_cold
     - 5.41 mV, sink 0.421 V, VOUT 0.698 to 0.895 V
     - at most 6 mV
     - C1
   * - scan_core, level shift
     - logfit
     - ff_rchigh_hot
     - 4.00 mV, sink 0.625 V, VOUT 1.025 to 1.283 V
     - at most 6 mV
     - C1
   * - out_buffer
     - buffer
     - ff_cold_low
     - 74.9 deg, 1.55 MHz
     - at least 55 deg
     - C1
   * - out_buffer
     - buffer
     - ss_hot_high
     - 82.4 deg, 1.32 MHz
     - at least 55 deg
     - C1
   * - out_buffer
     - buffer
     - sf_low
     - 79.5 deg, 1.35 MHz
     - at least 55 deg
     - C1
   * - out_buffer
     - buffer
     - fs_low
     - 75.3 deg, 1.31 MHz
     - at least 55 deg
     - C1
   * - out_buffer
     - buffer
     - ss_rclow_cold
     - 72.2 deg, 1.64 MHz
     - at least 55 deg
     - C1
   * - out_buffer
     - buffer
     - ss_rclow_hot
     - 74.3 deg, 1.94 MHz
     - at least 55 deg
     - C1
   * - out_buffer
     - buffer
     - ff_rchigh_cold
     - 83.3 deg, 1.11 MHz
     - at least 55 deg
     - C1
   * - out_buffer
     - buffer
     - ff_rchigh_hot
     - 83.5 deg, 1.26 MHz
     - at least 55 deg
     - C1
   * - bias
     - startup
     - ff_cold_low
     - 1.60 us, 0.866 uA
     - at most 20 us
     - C1
   * - bias
     - startup
     - ss_hot_high
     - 0.27 us, 0.945 uA
     - at most 20 us
     - C1
   * - bias
     - startup
     - sf_low
     - 1.65 us, 0.875 uA
     - at most 20 us
     - C1
   * - bias
     - startup
     - fs_low
     - 1.33 us, 0.881 uA
     - at most 20 us
     - C1
   * - bias
     - startup
     - ss_rclow_cold
     - 1.73 us, 0.923 uA
     - at most 20 us
     - C1
   * - bias
     - startup
     - ss_rclow_hot
     - 0.65 us, 1.233 uA
     - at most 20 us
     - C1
   * - bias
     - startup
     - ff_rchigh_cold
     - 0.73 us, 0.672 uA
     - at most 20 us
     - C1
   * - bias
     - startup
     - ff_rchigh_hot
     - 0.22 us, 0.885 uA
     - at most 20 us
     - C1

No block stopped working and no row was missed at any crossing, so no
crossing is kept in a sign-off configuration. The worst result of each block is
listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Worst
     - Crossing
     - Limit
   * - scan_core
     - sense-loop margin at 5 uA
     - 62.6 deg
     - ss_rclow_hot
     - at least 50 deg
   * - scan_core
     - sense-loop margin at 20 nA
     - 68.5 deg
     - ss_rclow_cold
     - at least 50 deg
   * - scan_core, level shift
     - log conformity
     - 5.43 mV
     - ff_cold_low
     - at most 6 mV
   * - level shift
     - lowest sink drain voltage
     - 0.206 V
     - ss_rclow_cold
     - 0.08 V of saturation
   * - out_buffer
     - buffer margin
     - 72.2 deg
     - ss_rclow_cold
     - at least 55 deg
   * - bias
     - start-up time
     - 1.73 us
     - ss_rclow_cold
     - at most 20 us

Log conformity stays thin at ff with -20 C (5.43 mV at ff_cold_low and
5.41 mV at ff_rchigh_cold), where the feedback device leaves weak inversion
soonest at 5 uA. It is a property of `log_amp`, which this step does not
change, and it is no failure. Before the changes of section 4 (commit
9f63947, same command) the same sweep met every row too, with the buffer at
56.4 degrees at ss_rclow_hot and 57.0 degrees at fs_low, the sense loop at
65.3 degrees at 5 uA at ss_rclow_hot and log conformity at 5.43 mV at
ff_cold_low. The sense loop lost 2.7 degrees at 5 uA at ss_rclow_hot. VLOG
is loaded by the buffer's input pair, whose loop changed, but the cause was
not isolated.

3 Mismatch
----------

`make mismatch` runs the production trim (scripts/trim.py) with 30 mismatch
samples at tt, ss_cold and ff_hot, at 27 C and at 1.62 and 1.98 V, as the
trimmed output row does with 8. Sample k is drawn with seed k, so the row's
8 samples are the first 8 of these 30. The code is searched at 1.8 V and VOUT
is read at the run's supply. The range left is the distance from 0.9 V to
VOUT at code 0 (below) and at code 31 (above) at 1.8 V, the smallest over the
30 samples. The results of run M1 are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Before trim, mean (mV)
     - Sigma (mV)
     - Extremes (mV)
     - After trim, worst (mV)
     - Codes
     - Range left below, above (mV)
   * - tt
     - 1.62
     - 8.7
     - 15.5
     - -26.1 to 34.8
     - 4.98
     - 12 to 19
     - 114.6, 109.6
   * - tt
     - 1.98
     - 9.9
     - 15.6
     - -25.2 to 36.1
     - 4.54
     - 12 to 19
     - 114.6, 109.6
   * - ss_cold
     - 1.62
     - -90.1
     - 15.5
     - -124.9 to -64.1
     - 4.94
     - 23 to 30
     - 215.4, 12.1
   * - ss_cold
     - 1.98
     - -89.2
     - 15.6
     - -124.2 to -63.1
     - 4.91
     - 23 to 30
     - 215.4, 12.1
   * - ff_hot
     - 1.62
     - 108.0
     - 15.5
     - 73.3 to 134.3
     - 4.88
     - 1 to 8
     - 13.1, 208.0
   * - ff_hot
     - 1.98
     - 109.7
     - 15.7
     - 74.5 to 136.1
     - 4.59
     - 1 to 8
     - 13.1, 208.0

Every one of the 180 runs met the specification's 8 mV, and the worst was
4.98 mV (tt, 1.62 V, sample 13), so the trimmed output row keeps 38% of its
limit as margin. Over the row's own 8 samples the worst is 4.45 mV at tt,
4.94 mV at ss_cold and 4.70 mV at ff_hot. No sample used an end code, and at
least 12.1 mV of range is left at the top (ss_cold) and 13.1 mV at the bottom
(ff_hot). The step averages 9.30 mV at tt (sigma 0.15 mV), 9.40 mV at ss_cold
and 9.20 mV at ff_hot. Between 1.8 V and the run's supply the trimmed output
moves by at most 1.0 mV (VOUT at code 16 moves 0.7 to 2.0 mV between 1.62
and 1.98 V), so nearly all of the error is the search's half step.

The offset bench (bench/offset.sp) holds position 8 at 100 nA, with every
pixel at 100 nA and code 16, and prints the sense OTA offset (SCAN against
VREF), the buffer offset (VFB against VLOG) and the level shift (VOUT against
VFB). Its results over the same 30 samples of run M1 are given below as mean,
sigma and extremes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sense OTA offset (mV)
     - Buffer offset (mV)
     - Level shift (mV)
   * - tt
     - -1.4, 12.2, -25.3 to 20.0
     - 0.4, 3.3, -6.6 to 6.0
     - 325.4, 5.5, 314.5 to 334.4
   * - ss_cold
     - 5.8, 13.3, -20.3 to 29.2
     - 0.4, 3.4, -6.7 to 6.1
     - 276.0, 5.5, 265.2 to 284.9
   * - ff_hot
     - -9.5, 11.1, -31.4 to 9.9
     - 0.3, 3.2, -6.1 to 5.8
     - 383.9, 5.5, 372.8 to 392.9

The offset bench runs at each corner's own supply and temperature (ss_cold at
-20 C and 1.62 V, ff_hot at 85 C and 1.98 V), not at 27 C. The sense OTA's
offset moves VLOG, and so VOUT, one for one, and it is the largest part of the
spread before trim (sigma 15.5 mV in all). The level shift's sigma of 5.5 mV
comes mostly from the ratio of the shift current to the bias core current
(sigma 1.4% at tt), that is from the bias mirrors that copy it (M10 against
M3, M9 against M1).

4 Margins
---------

The aim of this step was a quarter of each limit as margin at the worst
corner, where it costs no other row: at least 69 degrees of buffer margin and
at most 6 mV of trimmed output. The rows that the changes touch are given
below at the four sign-off corners, before (commit 9f63947) and after.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Aim
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Before, worst
     - Runs
   * - Buffer phase margin (deg)
     - at least 55
     - 69
     - 78.8
     - 79.8
     - 81.6
     - 76.2
     - 58.5 at ff_hot
     - S1, B0
   * - Trimmed output, samples 1 to 8 (mV)
     - at most 8
     - 6
     - 4.45
     - 4.94
     - 
     - 4.70
     - 6.85 at ff_hot
     - M1, B0
   * - Trimmed output, 30 samples (mV)
     - at most 8
     - 6
     - 4.98
     - 4.94
     - 
     - 4.88
     - 
     - M1
   * - Log conformity (mV)
     - at most 6
     - 
     - 4.34
     - 5.13
     - 3.94
     - 3.99
     - 5.12 at ss_cold
     - S1, README
   * - Level-shift sink, lowest drain (V)
     - 
     - 
     - 0.405
     - 0.212
     - 0.399
     - 0.616
     - 
     - S1
   * - Sense-loop margin at 20 nA (deg)
     - at least 50
     - 
     - 72.7
     - 66.1
     - 74.9
     - 78.1
     - 65.7 at ss_cold
     - S1, README
   * - Sense-loop margin at 5 uA (deg)
     - at least 50
     - 
     - 68.7
     - 73.1
     - 67.7
     - 64.2
     - 66.7 at ff_hot
     - S1, README
   * - Settling (us)
     - at most 12
     - 
     - 2.85
     - 3.06
     - 3.50
     - 2.66
     - 3.45 at ss_hot
     - S2, README
   * - Supply current (uA)
     - at most 120
     - 
     - 19.6
     - 
     - 
     - 
     - 19.6
     - S3, README
   * - Scanned frame against held pixels (mV)
     - at most 3
     - 
     - below 0.001
     - 
     - below 0.001
     - 
     - below 0.001
     - S4, README
   * - Bias start-up (us)
     - at most 20
     - 
     - 0.76
     - 2.28
     - 1.27
     - 0.00
     - 2.21 at ss_hot
     - S1, README

Both aims are met. The buffer keeps at least 76.2 degrees at the sign-off
corners and 72.2 degrees at the crossings, and the trimmed output is at most
4.98 mV over the 180 runs of M1. The buffer now has a Miller capacitor of
34 x 34 um (2.3 pF) and a nulling resistor of 38 kOhm, which lowers its
unity-gain frequency at ff_hot from 2.16 to 1.89 MHz. Settling, set by the
sense loop, moves by at most 0.07 us. The sense loop's margin at 5 uA fell by
0.9 to 2.5 degrees and is 64.2 degrees at ff_hot, still more than a quarter
above its limit. At tt the trimmed output grew from 2.71 to 4.45 mV over the
row's 8 samples, because the trim step grew from 7.8 to 9.3 mV (section 5).
The attempts that led here are recorded in the design failures, section 7.

5 Trim range
------------

The level shift is VOUT - VFB = 4 I R (19 + code), where I is the shift
current copied from the bias core (0.87 uA at tt), R the string unit
(res_high_po, W 1.41 um, L 10.35 um, about 2.7 kOhm) and 19 units lie between
VOUT and tap 0. The buffer holds VFB at VLOG. The step is therefore a ratio of
res_high_po resistors times n UT, as the shift is, and does not follow the
resistor corner. A trim run at tt without mismatch (`scripts/trim.py` run by
hand with the sign-off header of tt, its mismatch switch off and the netlists
of commit a1ede0a) read 9.29 mV a step and VOUT at code 16 11.0 mV above
0.9 V, a range of -148.7 to +139.4 mV about code 16. The specification asks
for at least plus or minus 120 mV. The untrimmed spread of run M1 (-124.9 to
+136.1 mV) leaves at least 12 mV of range at each end. The step also bounds
the trimmed output to half a step, 4.7 mV, before the supply's share.
