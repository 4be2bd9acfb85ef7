Ronquad datasheet
=================

Ronquad is a downconversion mixer IP for a 2.4 GHz receiver in SKY130. It
converts RF at 2.41 GHz to a 10 MHz differential IF with a folded Gilbert
cell. A PMOS transconductor hands its RF current through NMOS folding sinks
to an NMOS switching quad, so no RF device is stacked on another and the
slow, cold corner keeps its headroom. The IP carries its own constant-gm
bias and a power-down pin, so a duty-cycled radio can turn it off between
bursts. Gain is set by ratios of res_high_po resistors.

The IP is built from nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 of
the sky130A PDK, and runs from 1.62 V to 1.98 V and from -40 C to 85 C.

Block diagram
-------------

.. code-block:: text

    pd ──► ronquad_ref ──vbn──► ronquad_bias ──► vbp, vcm_rf, vcm_lo, vbn_cm, pd_i, en_i
    rf_p, rf_n ──► ronquad_rfin ──g_p, g_n──► ronquad_gm ──fold_p, fold_n──► ronquad_quad ──if_p, if_n──► ronquad_load ──► IF pins
    lo_p, lo_n ──► ronquad_loin ──lg_p, lg_n────────────────────────────────────┘                    vcm │
                                      vsink ◄──────────── ronquad_cmfb ◄──────────────────────────────────┘

ronquad_core contains the transconductor (ronquad_gm), the quad
(ronquad_quad) and the loads with the common-mode sense (ronquad_load).
The core, the reference, the bias, the two coupling networks and the
common-mode feedback amplifier are each drawn as a block, and the six
blocks are placed and wired as one macro, ronquad.

The transconductor is a pair of pfet_01v8 with split 0.8 mA tails and a
40 ohm degeneration resistor between the two sources. Each folding sink
carries the tail current plus 0.4 mA for its side of the quad and loads.
The quad commutates that 0.4 mA into 1.8 kohm loads. The common-mode
feedback amplifier compares the sensed IF common mode with 0.6 of vdd and
steers the folding sinks, so the quad current settles where the IF common
mode equals the divider. Because the reference holds gm R constant and the
degeneration, the loads and the reference resistor are all res_high_po,
the conversion gain tracks resistor ratios over the corners.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.62 V to 1.98 V
   * - vss
     - ground
     - ground and substrate
   * - rf_p, rf_n
     - input
     - RF, AC-coupled inside the IP through 2 pF a side
   * - lo_p, lo_n
     - input
     - LO, AC-coupled inside the IP through 1 pF a side
   * - if_p, if_n
     - output
     - IF, DC-coupled, common mode held at 0.6 of vdd
   * - pd
     - input
     - power-down, CMOS level, high turns every branch off

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - View
     - File
     - Built by
   * - SPICE netlists
     - cells/ronquad.spice and one file for each block in cells/
     - hand-written, committed
   * - GDS
     - build/layout/ronquad.gds, with every block
     - make layout
   * - LEF abstract
     - build/layout/ronquad.lef
     - make layout
   * - Extracted netlist, capacitance only
     - build/extracted/ronquad.spice
     - make parasitics
   * - Real-number model
     - model/ronquad.sv
     - committed, parameters from the model bench (model/fit.tcl)
   * - Datasheet
     - doc/datasheet.rst and doc/plots/
     - make datasheet, make characteristics

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 10

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - RF frequency
     - 2.3
     - 2.41
     - 2.5
     - GHz
   * - LO amplitude, differential peak-to-peak
     -
     - 1.2
     - 1.2
     - V
   * - IF frequency
     -
     - 10
     -
     - MHz

The figures below hold for an RF source of 100 ohm differential, an LO
from two complementary 0.6 V pulse sources with 40 ps edges through 50 ohm
each, and an IF load of 50 kohm differential with 0.3 pF on each output.
Conversion gain is taken from the differential RF pin voltage to the
differential IF voltage at a level of 20 mV peak.

Electrical characteristics
--------------------------

Each figure is the least, the typical (tt) and the largest value over the
corners at which its row is judged. The corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff,
1.98 V, 85 C, low resistors and capacitors). "Extracted blocks" means
that every block was simulated from its extracted netlist (capacitance
only), and "extracted macro" that the whole macro was, with its top-level
wiring. The rows of ronquad_iq simulate the six drawn blocks extracted and
the two LO cells, which are not drawn yet, as schematics. "Model" means the real-number model fitted at that corner. The offset is the sigma of 30 fixed-seed mismatch samples at tt.
The noise figure is an estimate from .noise with the quad frozen, because
ngspice has no periodic noise analysis.

The figures come from the signoff runs of .ci/run on a fresh clone of
commit 1e57930 on 2026-12-24 (the runs of cfa484c and c201b9d gave the same figures), and the table is generated from them by
doc/characteristics.tcl. The project's README holds the same table with
the configuration of each row. The rows of the block configurations
repeat the mixer's own, on the same benches. The macro's conversion gain
at tt is 12.18 dB against 12.19 dB for the blocks without top-level
wiring, so the wiring between the blocks costs 0.018 dB.

.. include:: characteristics.rst

At ff_hot the I/Q phase error at the IF is about as small as the error
that the iq bench's 10 ps step itself makes in that phase (design notes,
"Step cap and window of the quadrature deck"), so the image rejection of
77.58 dB there is not resolved, and a finer step reads it lower.

The noise figure is estimated from .noise with the quad frozen in each
switching state, referred to the input at f_RF (2.41 GHz), because the
switching quad moves the fold node's noise at the IF away from the IF and
passes its noise near f_LO down. In a transient of the whole mixer, a
test current of 10 uA at 10 MHz into a fold node leaves 2.5 uV at the IF,
while the same current at f_LO + 10 MHz arrives with 2/pi of the frozen
transfer (``make injection`` on commit 2a6600c at tt). The frozen .noise
at 10 MHz gives 14.5 to 15.3 dB, an upper bound that counts the folding
sinks' 1/f noise as if it reached the IF. The estimate leaves out the
switches' own 1/f noise, the noise of the LO transitions, while both
switches of a pair conduct, and the RF coupling network, which the noise
bench replaces by a direct drive of the gate nets. At ss, 85 C and
1.62 V with high resistors, a condition outside the CI corners, the
estimate reads 12.43 dB (crossings/report.md).

Supply current while converting is 2.84 mA at tt, 1.83 mA at ss_cold and
4.38 mA at ff_hot, at the operating point of the model bench's frozen-quad
deck in the same run.

Typical performance
-------------------

The curves below were made by ``make records`` (records/README.md), the
gain and power curves on commit 66ecc87 and the others on 045bf6b. The
transistor curves come from the macro's whole extraction at tt, and the
model's curves from the model fitted on the extracted blocks at tt. They
are drawn by ``make datasheet``, and each plot names the record and commit
that made it.

.. figure:: plots/gain_frequency.png

   Conversion gain and supply power against RF frequency, transistors
   (records/gain_frequency.csv). The gain falls from 12.24 dB at 2.31 GHz to
   12.12 dB at 2.51 GHz, and the supply power stays at 5.11 mW.

.. figure:: plots/gain_lo_amplitude.png

   Conversion gain against LO amplitude, transistors
   (records/gain_lo_amplitude.csv). The gain is within 0.1 dB of its value
   at 1.2 V peak-to-peak from 0.8 V up, and 8.47 dB at 0.4 V.

.. figure:: plots/iip3.png

   Two-tone fundamental and third-order products against input level, model
   fitted at tt (records/two_tone.csv), with the 1:1 and 3:1 lines meeting
   at the intercept of 4.22 dBm.

The model at tt compresses by 1 dB at an input of -5.45 dBm
(records/compression.csv). Its IIP3 against LO amplitude
(records/iip3_lo_amplitude.csv) is:

.. list-table::
   :header-rows: 1

   * - LO, differential peak-to-peak (V)
     - 0.6
     - 0.8
     - 1.0
     - 1.2
   * - IIP3 (dBm), model
     - -0.09
     - 3.53
     - 4.51
     - 4.21
   * - Model against transistors, gain (dB)
     - 0.17
     - 0.050
     - 0.014
     - 0.001

IIP3 of the model and the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A two-tone run of the whole extracted macro, two tones 1 MHz apart at
-19.9 dBm each with levels referred to 100 ohm as for the model, gives
the following (records/two_tone_transistors.csv):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (dBm)
     - Macro, transistors (dBm)
     - Model less transistors (dB)
   * - tt
     - 4.21
     - 3.47
     - +0.74
   * - ss_cold
     - 3.08
     - 1.90
     - +1.18
   * - ff_hot
     - -1.23
     - 1.40
     - -2.63

The model takes its cubic term from a DC sweep of the gate nets into the
frozen quad and its loads, and a low-level two-tone run of that frozen
circuit at 10 MHz agrees with the sweep within 0.15 dB, so the fit itself
is not in error. The sweep leaves out two effects of the running mixer.
At 2.41 GHz part of the RF current goes into the fold node's capacitance,
and the share depends on the conducting switch's current. That costs
1.3 dB of IIP3 at tt and 1.1 dB at ss_cold, so the model reads too
linear there. The sweep also sees the IF swing at the frozen gain, 5 dB
above the running mixer's, which overstates the distortion of the IF side.
That term dominates at ff_hot, where the model reads 2.6 dB too low.
Switching itself adds 0.2 to 0.6 dB. Frozen and switching two-tone runs of
the extracted blocks separate the three terms, and their sum gives each
corner's difference within 0.02 dB (design notes, commit 9f779b7). The
iip3 row of at least -5 dBm holds at every corner on both.

Power-down and wake-up
----------------------

With pd high, the reference is cut, every mirror gate is clamped to its
rail, vcm_rf is held at vss behind an open switch in its replica, and
every branch has at least two off devices in series, so the IP
draws only leakage. After pd is released, the reference restarts through
its start-up branch, the mirrors and coupling networks settle, and the
common-mode feedback loop brings the IF common mode back. The wake-up time
is counted from the middle of the pd edge until the IF amplitude, taken
over one IF cycle, stays within 1 dB of its settled value.

.. figure:: plots/wakeup_ss_cold.png

   IF amplitude over one IF cycle after the release of pd at ss_cold,
   on the macro's whole extraction (records/wakeup_ss_cold.csv). The IF
   is within 1 dB of final 255.9 ns after release.

The wake-up time is 255 ns at ss_cold, 143 ns at tt and 107 ns at ff_hot,
and the power-down current is 0.202 uA at ff_hot (.ci/run above, every
block extracted). pd must
stay low for conversion. Its threshold is that of a CMOS inverter on vdd.

Real-number model
-----------------

model/ronquad.sv is a real-number SystemVerilog model for system
simulation. Its IF output is

.. code-block:: text

    if_out = w(t) * LPF{ (a1 x + a3 x^3) * sgn(lo) }

where x is the differential RF pin voltage, LPF is one pole at f_pole with
unit DC gain, and w(t) is zero while pd is high and steps to one t_wake
after pd is released. Its supply current is idd_on when converting and
idd_pd in power-down. The single-tone conversion gain of the model is
(2/pi) a1 |H(f_IF)|, and its input-referred third-order intercept is
sqrt(4/3 a1/|a3|) in amplitude.

The parameters are fitted at each corner by the model bench
(model/fit.tcl) from block runs of the extracted blocks. The RF current into the shorted IF nodes at 2.41 GHz with
the quad frozen, the commutation factor and the IF impedance at 10 MHz
with the bench LO running give a1. A degree-7 fit of the frozen-quad DC
transfer over +-50 mV gives a3/a1, referred to the RF pins through the
coupling network. t_wake and idd_pd come from a pd release and a
power-down run. The values of the run above are:

.. list-table::
   :header-rows: 1

   * - Corner
     - a1
     - a3 (1/V^2)
     - f_pole (MHz)
     - t_wake (ns)
     - idd_on (mA)
     - idd_pd (nA)
   * - tt
     - 6.403
     - -16.16
     - 283.8
     - 101.7
     - 2.840
     - 0.94
   * - ss_cold
     - 6.437
     - -21.06
     - 223.7
     - 211.0
     - 1.834
     - 0.16
   * - ff_hot
     - 5.362
     - -47.08
     - 393.8
     - 68.7
     - 4.376
     - 202.2

The model's t_wake comes from a deck without the coupling networks and
with the quad frozen, so it is shorter than the transistors' wake-up time.
The model is meant for gain, linearity and power-down behaviour in system
simulation. It has no noise, no offset and no LO feedthrough.

Quadrature mode
---------------

ronquad_iq is an image-reject I/Q pair built from the same blocks: one
reference, one bias and one RF coupling network, two cores with their
CMFB amplifiers, and an LO path of ronquad_loin, ronquad_lopp (two RC
shaping sections and a one-stage RC polyphase network) and ronquad_lobuf
(limiting buffers, AC-coupled at both ends, with the quad gates tied to
vcm_lo). With the RF at f_LO + f_IF the Q IF lags the I IF by 90 degrees,
so I + jQ holds the wanted tone at +f_IF and the image at -f_IF. The two
LO cells are not drawn yet, and their figures come from their schematics
with the six drawn blocks extracted.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss, pd
     - supply, ground, input
     - as for ronquad
   * - rf_p, rf_n
     - input
     - RF, shared by both mixers
   * - lo_p, lo_n
     - input
     - LO, 1.2 V peak-to-peak differential at most
   * - ifi_p, ifi_n
     - output
     - I IF, DC-coupled, each pair loaded like ronquad's IF
   * - ifq_p, ifq_n
     - output
     - Q IF, DC-coupled

Its rows are those of ronquad_iq in the electrical characteristics above
(.ci/run on a fresh clone of c201b9d). The image rejection is taken from one
run with the wanted tone, as the ratio of the +f_IF and -f_IF bins of
DFT(I) + j DFT(Q) over one IF cycle. The I/Q phase error and amplitude
ratio are read at the quad gates with the RF at rest. Supply power at tt
is 11.71 mW, of which the LO path takes about 1.9 mW (a variant of the
LO path bench with the buffers on a supply of their own, on the LO cells
of commit 3c85985).

.. figure:: plots/irr_frequency.png

   Image rejection and both path gains against RF frequency, transistors
   at tt (records/irr_frequency.csv, make records_iq on commit fa7b141).
   The image rejection rises from 42.8 dB at 2.31 GHz to 63.5 dB at
   2.51 GHz as the I/Q phase error at the IF falls from 0.82 to 0.02
   degrees, and the path gains fall from 11.72 to 11.57 dB. At 2.51 GHz
   that error is under the 0.08 degrees by which a 5 ps step moves the
   phase error at tt and 2.41 GHz against the 10 ps step (design notes,
   "Step cap and window of the quadrature deck"), so the 63.5 dB is not
   resolved.

Over 30 fixed-seed mismatch samples of the whole circuit at tt
(records/irr_mismatch.csv, make records_iq on commit fa7b141), the image
rejection lies between 29.3 dB and 60.2 dB, and no sample falls under
25 dB. The worst sample has an I/Q phase error of 3.9 degrees at the IF,
to which the mismatch of the two cores adds beside the LO path's.

Logic
-----

Ronquad contains no clocked logic. The only digital input, pd, is buffered
by two transistor inverters in the reference, which drive the power-down
switches and clamps, and they are simulated as transistors in every bench.
The sign-off's logic checks (a self-checking bench of the logic around the
model, a reset test in Icarus and the stock OpenROAD flow with its slack
at the slow and fast corners) therefore do not apply. There is no logic to
synthesise, place or time. The power-down behaviour is judged on
transistors by the pd_current and wakeup rows.

Layout
------

Ronquad is delivered as one macro of 188.0 by 159.9 um (30068 um2),
drawn by layout/macro.tcl from the six block layouts and wired by
coordinates with no router. The RF enters at the bottom edge and the LO at
the top edge, each pair as mirror images, and the IF leaves at the right
edge, so no RF, LO or IF line runs beside a line of another pair. vss and
vdd form two rings on metal4 and metal5, vss outside. Every pin is on
metal at the macro's edge, and the LEF abstract (build/layout/ronquad.lef)
gives the pins with an obstruction over the rest of the cell. Positions
are measured from the macro's lower-left corner.

.. list-table::
   :header-rows: 1
   :widths: 16 12 44 14

   * - Pin
     - Edge
     - Position (um)
     - Metal
   * - vdd
     - left
     - y 78.96 to 80.96
     - metal5
   * - vss
     - left
     - outer ring, x 0 to 2.4, y 2.2 to 137.72
     - metal4
   * - rf_p
     - bottom
     - x 51.5 to 53.5
     - metal3
   * - rf_n
     - bottom
     - x 21.3 to 23.3
     - metal3
   * - lo_p
     - top
     - x 21.1 to 23.1
     - metal3
   * - lo_n
     - top
     - x 51.7 to 53.7
     - metal3
   * - if_p
     - right
     - y 99.35 to 99.85
     - metal2
   * - if_n
     - right
     - y 95.85 to 96.35
     - metal2
   * - pd
     - top
     - x 131.4 to 131.8
     - metal2

The macro is clean in the PDK's KLayout DRC deck and in Magic's full
rules, matches cells/ronquad.spice with every block in LVS, and its LEF
agrees with the GDS (.ci/run above). ``make parasitics`` finds no
capacitance between lines of different pairs among the RF, LO and IF
nets. Each RF pin carries 115.7 fF, each LO pin 59.2 fF and each IF
output 25.4 fF (if_p) and 24.2 fF (if_n), counting every capacitor that
the extraction puts on the net.

.. figure:: plots/macro_layout.png

   The ronquad macro as drawn by layout/macro.tcl. ronquad_loin is at the
   top left, ronquad_rfin at the bottom left, the core in the middle with
   the bias under it, and the reference and the CMFB amplifier on the
   right.

Every block is drawn in Magic from the PDK's device generators by its own
script, with explicit wiring and no router. Each is clean in the PDK's
KLayout DRC deck and in Magic's full rules, matches its schematic in LVS,
has a substrate tap ring and a tap in every n-well, and has its ports
labelled on metal in its top cell (.ci/run above). The wiring capacitance
is from ``make parasitics`` and counts every capacitor of the extraction
on the net.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Critical nets, extracted wiring
   * - ronquad_core
     - 83.0 by 59.7
     - 4957
     - fold_p 34.9 fF, fold_n 34.1 fF, if_p 15.9 fF, if_n 15.3 fF
   * - ronquad_ref
     - 47.3 by 34.5
     - 1629
     - vbn 51.2 fF
   * - ronquad_bias
     - 43.6 by 34.7
     - 1512
     - vbp 10.7 fF, vcm_rf 13.4 fF, vcm_lo 20.2 fF, vbn_cm 26.8 fF
   * - ronquad_cmfb
     - 79.9 by 46.8
     - 3735
     - vsink 170.6 fF, most of it beside the MIM units
   * - ronquad_rfin
     - 57.5 by 49.7
     - 2852
     - g_p 95.4 fF, g_n 95.4 fF, most of it beside the MIM units
   * - ronquad_loin
     - 57.9 by 25.9
     - 1495
     - lg_p 48.0 fF, lg_n 48.0 fF, most of it beside the MIM units

.. figure:: plots/ref_layout.png

   ronquad_ref as drawn by layout/ref.tcl. xm_p2 sits in its own n-well on
   source_b beside xm_p1's vdd well, each with edge dummies, and the vbn
   pair is one AABBBBAA row with dummies.

.. figure:: plots/bias_layout.png

   ronquad_bias as drawn by layout/bias.tcl, with each mirror interdigitated
   with its diode and the replicas drawn with the fingers that they copy.

.. figure:: plots/cmfb_layout.png

   ronquad_cmfb as drawn by layout/cmfb.tcl. The pair is common-centroid
   with dummies, the divider units are interdigitated in one row, and the
   compensation is four MIM units.

.. figure:: plots/rfin_layout.png

   ronquad_rfin as drawn by layout/rfin.tcl, p and n as mirror images.

.. figure:: plots/loin_layout.png

   ronquad_loin as drawn by layout/loin.tcl, p and n as mirror images.

.. figure:: plots/core_layout.png

   ronquad_core as drawn by layout/core.tcl, 83.0 by 59.7 um (4957 um2).

The core is drawn in Magic from the PDK's device generators. The input pair
and its tails are placed in a common-centroid ABBA pattern, the folding
sinks likewise with dummies, the quad is a cross-coupled array with
dummies in a p-tap ring, the degeneration resistors are placed with
dummies, and the load and sense resistors are interdigitated with dummies. The core is clean in DRC and matches its
schematic in LVS. Its extracted fold nodes carry 34.9 fF and 34.1 fF of
wiring. Ports are labelled on metal in the top cell.
