Design notes
============

Each entry is a failure met while the first cut was brought up, with its
cause and the fix. Figures name the run that made them. "sim" is
``signoff sim signoff/ronquad.toml BENCH --corner CORNER`` on the schematic
with estimated wire loads.

Fold-node current sharing cost 5 dB of gain
-------------------------------------------

The first integrated mixer converted at 6.2 dB at tt (sim, conv_gain),
against 11 dB. A frozen-state AC run put 0.4 mA through one switch of
3/0.15, which then ran at 133 uA/um with 1.3 mS of gm. The pair's drain and
the folding sink together present about 0.7 mS at the fold node after their
degeneration, so only 60% of the signal current reached the quad. The fold
capacitance was not the limit, because the current into the quad was the
same at 10 MHz and at 2.41 GHz.

The quad was widened to 24/0.15 in eight 3 um fingers (8.3 uA/um at
balance), the pair to 96/0.15 in 32 fingers, and R_deg was halved to
40 ohm. The current into the quad rose from 1.25 mS to 2.43 mS per volt of
gate difference, and the gain at tt came to 11.7 dB (sim, conv_gain). Note
that the quad now runs far below its peak-fT density, because switches at
67 uA/um or more cannot give the conductance that the fold node needs.

The fold node now carries 178 fF beside 3.6 mS (AC admittance of a balanced
fold node at 2.41 GHz and tt), over the plan's 80 fF budget. Part of the
current that a frozen-state run counts into the quad at 2.41 GHz flows
through the switches' gate capacitance to the LO nets, so that run does not
separate the fold pole from the other losses. The conversion gain of the
whole mixer is the figure that stands.

Model bins with broken parameters
---------------------------------

At L = 0.15 um some total widths land in model bins whose currents do not
scale with width. nfet_01v8 w=6 nf=2 passes 0.22 times the current per um of
a single 3 um finger at the same bias, and pfet_01v8 w=6 nf=2 passes 0.87
times. nfet_01v8 at 4 to 6 um in four or more fingers stops ngspice with a
BSIM4 parameter check at ss, and pfet_01v8 with 1.2 or 1.5 um fingers in
three or more stops it at ff and 85 C. The replicas are therefore built
from repeated single fingers, and every device size in the cells was
compared against a single finger of the same width at the same bias (all
within 6%).

Reference current spread over corners
-------------------------------------

The constant-gm reference holds gm R, so its current goes as
1/(mu R^2). It gives 20.4 uA at tt, 9.7 uA at ss_cold and 36.7 uA at ff_hot
(sim, startup), and the tails follow at 0.78, 0.45 and 1.15 mA. The plan
assumed 0.7 mA at ss_cold. The gain still holds at 10.9 dB at ss_cold and
10.7 dB at ff_hot (sim, conv_gain), because gm tracks 1/R and the loads are
of the same resistor.

The startup deck first held every corner to 0.5 to 1.5 times 20 uA, which
failed the working reference at ss_cold and ff_hot. The check now uses the
design current at each corner of the specification. Elsewhere the deck
prints no figure.

A cut start-up branch passed the ramp tests
-------------------------------------------

With the kick device's gate tied to vss, the reference still started from
both supply ramps at every corner, through ramp coupling and leakage. The
startup deck now also releases pd 2 us after the supply is up, which holds
the reference in its zero-current state. With the branch cut, that case
restarts in 741 ns at tt, in 34 ns at ff_hot, and not at all within 11 us
at ss_cold, where ref_startup then gives no figure.

Open items of the first cut
---------------------------

The tails run at 0.32 V source-drain at tt, close to their saturation
voltage, and a block run of the first pair size put the cost near 0.5 dB of
gain. The folding sinks' noise is
above the pair's, and the double-sideband noise figure estimate is 15.1 dB
at tt against the 12 dB stretch row. The CMFB input pair tails sit at the
edge of saturation at ss_cold.
