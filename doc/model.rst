.. ==============================================================================
.. model.rst
.. Verilog-A model of POISE and its fit
.. ==============================================================================

POISE model
===========

The Verilog-A model `poise` (model/poise.va) has the macro's analog pins in
the order of the `poise` subcircuit and is compiled by OpenVAF into
build/model/poise.osdi (`make all`). It is fitted to the transistors at each
corner by the model bench and is then used for the multi-frame records. It
uses only continuous-time operators.

1 Equations
-----------

Each pixel pin, and ITRIM as position 16, is held at VREF or at REFLINE
through a conductance gswitch, shared between the two wires by a logistic
function of its select line about VDD/2. The current of a pin held at VREF
leaves through VSS, as it does through the feedback device, and the sum of
these currents is the selected current I. The bias block's keep-alive flows
from VDD into ITRIM, so an open ITRIM carries it as in the field. The current
passes through a smooth positive floor before it is used.

.. math::

   I_{eff} = \frac{I + \sqrt{I^2 + I_f^2}}{2}

   V_{static} = V_0 - S \log_{10}\frac{I_{eff}}{100\,\mathrm{nA}} + B(I_{eff})

   B(I) = -\frac{2S}{\ln 10}\left[g\!\left(\frac{I}{I_s}\right) - g\!\left(\frac{100\,\mathrm{nA}}{I_s}\right)\right],
   \qquad g(x) = \ln\frac{e^{\sqrt{x}} - 1}{\sqrt{x}}

B is the moderate-inversion term of the EKV law with the specific current
I_s. It is zero at 100 nA and pulls VOUT down at high currents.

The sense loop is carried by two internal nodes on fixed capacitances: drop,
the fall of SCAN below VREF, and vlog, VLOG referred to VOUT at code 16. The
feedback device carries the current that the EKV law gives at vlog + drop,
which is exactly I_eff with vlog at V_static and drop at zero. The sense
amplifier drives vlog with a limited sinh. Its small-signal transconductance
is itail / vota, its current grows exponentially with drop on a scale of
vexpand, as the class-AB output of the sense amplifier does, and it stops at
itail. With vexpand large it reduces to itail tanh(drop / vota), the law of a
class-A amplifier.

.. math::

   (C_{scan} + C_{fb})\,\dot{d} + C_{fb}\,\dot{v} = I_{fb}(v + d) - I_{eff}

   (C_{log} + C_{fb})\,\dot{v} + C_{fb}\,\dot{d} = I_{tail} \tanh\!\left(\frac{V_{exp}}{V_{ota}} \sinh\frac{d}{V_{exp}}\right)

   V_{OUT} = v + \Delta_{trim}\,(code - 16)

The feedback device's small-signal conductance is I_eff ln 10 / S, so at low
currents the lag has the time constant C_fb S / (ln 10 I_eff). On a large
down step the old current drains SCAN while the amplifier slews VLOG, and the
new pixel must return that charge through C_fb. The transistors overshoot
there by about 110 mV at 1 us (5 uA to 20 nA, tt), which a single lag cannot
follow (design failures, note 9.1).

The parameters are listed below. Those marked fitted come from the model
bench at the run's corner, and the others keep their defaults.

.. list-table::
   :header-rows: 1
   :widths: 14 8 18 40 10

   * - Parameter
     - Unit
     - Range
     - Meaning
     - Source
   * - v0
     - V
     - 0 to 1.8
     - VOUT at 100 nA and code 16
     - fitted
   * - slope
     - V
     - 0.02 to 0.2
     - fall of VOUT per decade of current
     - fitted
   * - ispec
     - A
     - 1 nA to 1 A
     - specific current of B
     - fitted
   * - trim_step
     - V
     - -0.05 to 0.05
     - VOUT step per trim code
     - fitted
   * - keepalive
     - A
     - 0 to 50 nA
     - keep-alive into position 16
     - fitted
   * - ifloor
     - A
     - above 0, to 1 uA
     - width of the floor, 0.5 nA
     - default
   * - cscan, cfeedback, clog
     - F
     - above 0, to 100 pF
     - SCAN to ground, VLOG to SCAN, VLOG to ground
     - fitted
   * - itail
     - A
     - above 0, to 1 mA
     - largest sense amplifier current
     - fitted
   * - vota
     - V
     - above 0, to 20 V
     - itail over the sense amplifier's small-signal transconductance
     - fitted
   * - vexpand
     - V
     - above 0, to 100 V
     - scale of the sense amplifier's expansive growth
     - fitted
   * - gswitch
     - S
     - above 0, to 1 S
     - conductance holding a pin, 1 mS
     - default
   * - vedge
     - V
     - above 0, to 0.5 V
     - width of a select or trim threshold, 20 mV
     - default

With every select low the model reads V_static(I_f / 2), 1.11 V at tt, and
with a pixel at -10 nA selected I_eff stays above 6 pA. The test deck
tests/cases/model_floor.sp holds the case of the design review, finding 15.

2 Model bench
-------------

The model bench is the command `python3 scripts/model.py`, run by the sign-off
command for `scan_core` (extracted), `out_buffer` and `bias`. It writes and
runs four decks in its run folder.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Deck
     - Contents
   * - held_transistors.sp
     - position 8 held at code 16: the logfit currents by a dc sweep, a step
       sequence, 5 uA, the trim codes 0, 8, 16, 24 and 31 at 100 nA, and
       position 16 held with ITRIM open
   * - held_model.sp
     - the same on the fitted model
   * - scanned_transistors.sp
     - the settle bench's pixels scanned at 50 kHz from reset with HOLD low
       to 124 us, then the frame bench's sixteen scrambled currents with
       ITRIM open to 384 us, the sequencer in d_cosim
   * - scanned_model.sp
     - the same on the fitted model

The step sequence holds small steps of a quarter up to 20 nA, 80 nA, 320 nA,
1.25 uA and 5 uA, then 5 uA to 20 nA and back. V0, S and I_s are fitted by
least squares on the logfit currents at 4 points a decade (20 nA to 3.56 uA,
and 5 uA), the trim step on codes 0, 16 and 31, and the keep-alive by
inverting the static transfer at the VOUT of position 16. The sense-loop
parameters are fitted by a Nelder-Mead search on the step record, read from
0.1 to 12 us after each step, with the residuals of each step divided by its
size or by 30 mV, whichever is larger. The fit writes the model card
poise_fit.spice into the run folder.

The figures that the bench prints are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - error_mv
     - largest difference of the model from the transistors at the ten
       logfit currents that lie between the fitted ones, the row
       model_agreement
   * - dynamic_mv
     - largest difference of VOUT at 1, 2, 4 and 12 us into every slot of
       both scanned runs, the first slot included, the row model_dynamic
       and its goal
   * - settle_dynamic_mv, frame_dynamic_mv
     - the same for each scanned run, with dynamic_position and dynamic_us
       where the largest lies
   * - trim_error_mv, keepalive_error_mv
     - model against transistors at codes 8 and 24, and at position 16 with
       ITRIM open
   * - v0_v, slope_mv_decade, ispec_ua, bend_5u_mv, trim_step_mv, keepalive_na
     - fitted static parameters, and B at 5 uA
   * - cscan_ff, cfeedback_ff, clog_ff, itail_na, vota_mv, vexpand_mv
     - fitted sense-loop parameters
   * - tau_20n_us to tau_5000n_us, tau_down_us, tau_up_us
     - mean delay of each small step and of both large steps on the model,
       and with the prefix transistor\_ on the transistors; a step that
       overshoots reads negative

The model declares each sense-loop parameter over ten times the range that
the bench's fit searches, so that a fit at the edge of its range still makes
a valid card.

3 Figures
---------

The figures below come from run T1, `make test` at commit fa31d0c, whose
`signoff run signoff/poise.toml` runs the model bench at tt on the second
sense amplifier with the extracted core. The ss_hot fit of `make records`
(commit aa37540) belongs to the first sense amplifier and was not rerun, so it
is not listed.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - tt
     - Limit
   * - error_mv (mV)
     - 0.033
     - at most 8
   * - dynamic_mv (mV)
     - 13.5
     - at most 40, goal
   * - settle_dynamic_mv, frame_dynamic_mv (mV)
     - 9.2, 13.5
     -
   * - trim_error_mv, keepalive_error_mv (mV)
     - 0.021, 0.001
     -
   * - v0 (V), slope (mV a decade)
     - 0.9086, 85.4
     -
   * - ispec (uA), B at 5 uA (mV)
     - 29.0, -13.7
     -
   * - trim_step (mV), keepalive (nA)
     - 10.01, 1.66
     -
   * - cscan, cfeedback, clog (fF)
     - 245, 293, 566
     -
   * - itail (nA), vota (mV), vexpand (mV)
     - 1232, 183, 10000
     -
   * - tau at 20 nA, model and transistors (us)
     - 0.72, 0.79
     -
   * - tau at 80 nA, 320 nA, 1.25 uA, 5 uA, model (us)
     - 0.28, 0.17, 0.14, 0.13
     -
   * - the same, transistors (us)
     - 0.27, 0.15, 0.12, 0.11
     -
   * - tau of the down and up steps, model and transistors (us)
     - 0.066 and 0.18, 0.057 and 0.17
     -

The fit put vexpand at its 10 V ceiling, where the limited sinh is the tanh
of a class-A amplifier with a 1.23 uA limit. On these records the class-AB
output's growth is not needed to follow the transistors within the dynamic
goal, and the down step no longer overshoots enough to read a negative tau.
The largest dynamic difference lies 1 us into a slot of position 0 in the
frame run, which follows the open position 16.

4 Dynamic goal
--------------

The row model_dynamic is the project's own and is held by a goal of 40 mV at
tt. The bound was chosen against a copy of the project at commit 0f056c0 in
which the bench halved cscan, cfeedback and clog after the fit, which halves
every time constant of the model. That copy read 73.0 mV (61.2 mV on the
settle sequence, the largest 1 us into the slot of position 4 of the frame)
in `signoff sim signoff/poise.toml model --corner tt`, against 22.8 mV for
the fitted model. The copy was not kept.

The copy with halved capacitances was not rerun on the second sense
amplifier.

XSPICE solves the operating point before d_cosim drives any select line, so
both scanned runs hold SEL0 at VDD through `.ic` for the operating point, as
RST_N holds position 0 from power-up on silicon. The loop then starts settled
on pixel 0 in both records, and the first slot is compared with the rest.
With SEL0 low at the operating point, as before, the transistors' VOUT read
1.594 V 12 us into the first slot at tt against 0.951 V static (first sense
amplifier, commit befc820), and the slot was left out (POISE design failures,
note 9.5). In run F1 (`signoff sim signoff/poise.toml model --corner tt` at
commit 858a29d) the transistors and the model both read 0.9695 V 12 us
into the first slot of the settle sequence.

5 Planted fault
---------------

The fault feedback_flavour (tests/faults/feedback_flavour.patch) places the
feedback device MFB as pfet_01v8 in the schematic of `log_amp` and in the
drawn core alike. It is caught by model_agreement. On a copy at commit
0f056c0 with the patch applied and `make all` run, LVS still matched
(`signoff run signoff/core.toml --only lvs`), and `signoff sim
signoff/poise.toml model --corner tt` read error_mv 32.3 mV at 4.74 uA. The
fit ran into the bounds of its search (S 147 mV a decade, I_s 1 A), and
dynamic_mv read 377 mV. A dc sweep of the held deck on that copy read VLOG
at 95 mV at 20 nA, 43 mV at 112 nA and 2.5 mV at 3.56 uA, with SCAN
rising from 0.615 to 0.740 V.
