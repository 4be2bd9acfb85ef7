Design notes
============

Each entry is a failure met while the design was brought up, with its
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

Too little typical gain to survive extraction
---------------------------------------------

The first cut gave 11.73 dB at tt (sim, conv_gain) against the 11 dB that
must hold on the extracted core. Scratch runs of the conv_gain deck with
25 fF and 50 fF more on each fold node gave 11.47 dB and 11.18 dB, and a
drawn fold node, which joins the pair's drains, the sinks' drains and the
quad's sources, can add that much. Two losses
were larger than they needed to be. The pair's drain conductance at
L = 0.15 um was 0.91 mS at the fold node beside 4.6 mS in the conducting
switch, and the 1 pF RF coupling capacitor against about 110 fF of gate
passed only 0.91 of the pin voltage to the gates at 2.41 GHz (frozen-state
AC run).

The pair moved to L = 0.18 um, which halves its drain conductance (0.43 mS
at tt) for 3% less gm. In scratch runs of the conv_gain deck this was worth
0.45 dB, while L = 0.25 um gave back most of it in gate capacitance. The
replica devices and the reference's PMOS side moved to the same length. The
RF coupling became two 1 pF units a side with 7.5 kohm gate ties, which
keeps the 15 ns time constant and was worth 0.41 dB. With the quad at
12 um (see below) the schematic gave 12.54 dB at tt (sim, conv_gain), and
12.65 dB after the bias change below. The drawn core gives 12.16 dB
(.ci/run).

PMOS tails in triode
--------------------

The copied tail headroom is the replica current times xr_headroom, and it
fell faster towards the cold corner than the tail's saturation voltage did.
At ss_cold the tails ran at 0.157 V source-drain against 0.241 V of Vdsat,
and at tt at 0.285 V against 0.364 V (operating point with the LO frozen).
The tails are now 160 um wide in sixteen 10 um fingers, so the tail copy is
one 10 um finger, and xr_headroom grew from 17 um to 25 um, which copies
0.39 V at tt. The CMFB tails were at the edge of saturation at ff, 85 C and
1.62 V (0.194 V against 0.226 V) and are now 24/1 with a 12/1 diode. The
Vds - Vdsat margin of every current source at the three corners and five
crossings is in crossings/report.md (make crossings).

Quad density against gain
-------------------------

The specification places the quad near its peak-fT density, which
sweep_nfet finds at 250 uA/um (56.5 GHz). At the quad's fixed current of
0.4 mA a side that would be a 1.6 um switch. make quad_density runs the
conv_gain deck at tt on the schematic for six switch widths, with the quad
current held by the loads and the CMFB:

.. list-table::
   :header-rows: 1

   * - Switch width (um)
     - Density at balance (uA/um)
     - Gain at tt (dB)
   * - 3
     - 66.7
     - 8.72
   * - 6
     - 33.3
     - 11.77
   * - 12
     - 16.7
     - 12.54
   * - 18
     - 11.1
     - 12.71
   * - 24
     - 8.3
     - 12.75
   * - 36
     - 5.6
     - 12.69

The loss at high density is the fold node. The conducting switch must
present a conductance well above the pair's and the sink's drain
conductance and the fold capacitance (about 2.7 mS of susceptance at
2.41 GHz), and at fixed current a denser switch has less gm/Id. The quad
now runs at 12 um, twice the density of the first cut, for 0.21 dB below
the best width. It remains 15 times below the peak-fT density, and that
departure from the specification's sizing rule stands. The table above
comes from the design of its time. On cd2c264 (10 ps cap, corrected DFT)
the same target gives 9.65, 12.12, 12.82, 12.97, 13.00 and 12.94 dB at
the six widths, so 12 um now lies 0.19 dB below the best width.

Reference current after the length change
-----------------------------------------

At L = 0.18 um the reference's PMOS side gave 19.25 uA at tt with the old
20.8 um degeneration resistor, not more as the square law predicts, because
the threshold rises with length. The resistor is now 19.8 um long, which
gives 20.5 uA at tt. The corner spread narrowed to 11.9 uA at ss_cold and
33.4 uA at ff_hot (sim, startup), and the startup deck's design currents
were moved to these values.

Scratch decks need the kit's compatibility mode
-----------------------------------------------

A scratch copy of the conv_gain deck run by plain ngspice read 12.04 dB and
4.91 mW where the same netlist under signoff read 11.73 dB and 4.73 mW.
ngspice had started without ngbehavior=hsa, which the kit's models need.
make sweeps ran its two device sweeps the same way, and now writes a
.spiceinit with that setting into build/sweeps first. The peak-fT density
did not change, and the pfet sweep now runs at the pair's 0.18 um.

Replica sink out of saturation at 85 C and 1.62 V
-------------------------------------------------

The first run of make crossings found xm_sink_rf, the NMOS sink under the
input-pair replica, 17 mV into triode at ss, 85 C, 1.62 V with high
resistors, and 4 mV at ff, 85 C, 1.62 V with low resistors. There vcm_rf
falls to about 0.2 V, because the copied tail headroom and the pair's
source-gate voltage both grow with temperature at the lowest supply. The
mirrors on vbn ran at 5 uA/um at L = 1 um, which sets their saturation
voltage. Every device on vbn doubled in width at the same current ratio
(the reference pair 8/1, xm_sink_bp and xm_sink_rf 20/1, xm_sink_gp 8/1),
xr_headroom went from 25 um to 24 um, and xm_sw_rf doubled to cut its
drop. The worst margin of xm_sink_rf is now 17 mV, and the tails keep
51 mV at ss, -40 C, 1.62 V with low resistors (crossings/saturation.sp
runs in the crossings report).

The wider vbn net slowed the reference's restart at ss_cold from 73 ns to
216 ns (sim, startup). The reference current is within 2% after 87 ns, and
the rest is a 2.3% bump near 200 ns when the bias mirrors wake and couple
into vbn. Wider kick and cut devices in the start-up branch did not change
it, so they were left at 1 um. Wake-up at ss_cold stayed at 247 ns
(sim, wakeup).

Reference current against supply
--------------------------------

The crossings report shows the reference at 28.1 uA at ff, 85 C, 1.62 V
and 35.2 uA at 1.98 V with the same low resistors. The beta multiplier is
not cascoded, and its PMOS side at L = 0.18 um has a large drain
conductance. Gain follows resistor ratios and holds, while power at
1.98 V follows the current. This is accepted, and the figures stand in
the crossings report.

Extracted fold nodes
--------------------

The drawn core adds 34.9 fF and 34.1 fF of extracted capacitance to fold_p
and fold_n (make parasitics), against the 8 fF that the schematic
estimated. About 16 fF of each comes from the metal inside the generated pair
and sink devices (an extraction of the unwired devices), which the
transistor models do not hold, and the rest
from the fold buses and their coupling to the source and gate nets. The
pair's drain contacts were cut to the lowest fifth of each column, which
took about 6 fF off each fold node, and the fold buses run on metal4
between the pair and the sinks. fold_n reaches the quad on the far side of
fold_p and crosses it on metal4 in the 2 um gap between the two halves of
the core. The typical gain went from 12.65 dB to 12.16 dB (.ci/run).

The first placement of the quad centred it under the loads, and the LO
gate nets came to 6.7 fF and 6.5 fF against their 6 fF estimate. The quad
was moved 10 um to the left, which gave 5.9 fF and 5.5 fF for about 1.3 fF
more on each IF net.

Magic found no technology file in CI
------------------------------------

The first .ci/run on a fresh clone stopped at make layout. .ci/run gives the
project an empty home folder, and the kit's sky130A.magicrc falls back to a
path under the home folder when PDK_ROOT is not in the environment. .ci/run
and the Makefile now export PDK_ROOT.

Startup deck silent at the crossings
------------------------------------

The first crossings runs of the startup deck printed no settle_ns at
ss, -40 C, 1.62 V with low resistors. The deck keys its design current by
temperature alone, so it held that condition's 18.1 uA reference to the
11.9 uA of ss_cold and gave no figure. The deck now takes an optional
iref_design_ua parameter, which the crossings configuration sets from the
saturation deck's operating point at each condition, and falls back to its
table at the three CI corners, where its figures did not change (sim,
startup at tt, ss_cold and ff_hot). crossings/saturation.sp holds the same
table for its collapse check, so the two must be changed together.

Frozen IF impedance put the model above the transistors
-------------------------------------------------------

The first fit took the IF impedance at 10 MHz with the quad frozen, and
its conversion gain read 12.81 dB at tt, 12.59 dB at ss_cold and 11.67 dB
at ff_hot (sim, model, printed as cg_frozen_load_db) against 12.16, 11.90
and 11.13 dB for the whole mixer, 0.54 to 0.69 dB high. A run of the
commutation deck with the IF nodes free gave the whole mixer's gain, so
the commutation and the RF current were right. The quad carries charge
from one IF node to the other at every LO edge, a shunt across the IF
whose conductance doubled from 1.2 GHz to 2.4 GHz of LO, about 41 kohm
differential at 2.4 GHz. The fit now measures the IF impedance with a
10 MHz test current while the bench LO runs (2894 ohm against 3114 ohm
frozen at tt), and the model agrees with the transistors within 0.05 dB
at every corner (sim, model).

Cubic term from too wide a sweep
--------------------------------

A degree-5 fit of the frozen-quad DC transfer over +-100 mV read the cubic
coefficient 14% low at tt and 47% high at ff_hot, because the fifth and
seventh orders bend the curve there and the fold nodes clip near +-0.2 V.
The fit now uses a degree-7 polynomial over +-50 mV, where the output
keeps within 2% of its tangent.

Model samples on the LO crossing
--------------------------------

The first tone bench of the model sampled on a grid that met the LO's zero
crossings exactly, and sgn(lo) took the sign of a rounding error there.
The two IM3 products read 15% apart (8.8e-5 and 6.9e-5 V against
7.64e-5 V). The sample grid now starts 1 fs after the LO, and the bench
stops on a sample that lands on a crossing. Both products read within
0.004 dB of the analytic value.

An LO-coupling slip does not show in the gain
---------------------------------------------

The circuit fault for the model was first planned as a slip in the LO
coupling capacitors (22.2 by 2.22 um, about 0.1 pF against 1 pF), which
the fit does not see because it drives the quad's gates directly. The
whole mixer still converted at 12.11 dB against 12.16 dB at tt
(sim, conv_gain), because the quad at 16.7 uA/um switches fully on a
small LO. Gain against LO amplitude (records/gain_lo_amplitude.csv) stays
within 0.14 dB above 0.8 V peak-to-peak. A slip of the top level that
ties the LO gate resistors to vcm_rf instead of vcm_lo gave -38.9 dB
(sim, conv_gain), a dead mixer rather than a model figure that moves. The
planted fault is a tail copy drawn at the full tail size in the bias
block, which leaves each tail at 50 uA. The model then gives -3.94 dBm of
IIP3 at tt and -6.52 dBm at ss_cold (sim, model), so iip3 fails at
ss_cold.

Bias sinks at the edge of saturation at 85 C
--------------------------------------------

The crossings run on the drawn core gave 17 mV of Vds - Vdsat for
xbias.xm_sink_rf at ss, 85 C, 1.62 V and 25 mV for xcmfb.xt2 at ff, 85 C,
1.62 V (crossings/report.md before this change). Every device on vbn runs
at the reference's own density, so its Vdsat cannot be lowered by sizing
alone, and vcm_rf, the sink's drain, falls to 0.15 V there. xm_sink_rf now
hangs from vbn_cm, whose diode and the CMFB tails moved to l = 0.5, a
third of vbn's density per square. A first try at l = 1 gave the margins
but cut the tails' own to 33 mV at ss, -40 C with low resistors, because
the longer mirror chain copies about 8% less current at cold. xr_headroom
was then raised by 5%, which gave 56 mV and 60 mV on the schematic. The
reference's vbn pair was later drawn in 2 um fingers against 4 um before,
and its narrower devices raised every vbn copy's current, so xm_sink_rf
fell to 45 mV at ss, 85 C, 1.62 V (make crossings). xr_headroom came down
by 2.5% to 35.14 um. The smallest margins are now 53 mV for xm_sink_rf at
ss, 85 C, 1.62 V and 56 mV for the tails at ss, -40 C, 1.62 V with low
resistors (make crossings on ad6cfac, every block extracted).

Reference restart disturbed by the bias waking up
-------------------------------------------------

ref_startup read 245 ns at ss_cold (sim, startup, schematic) although the
reference current reached 2% of final in 90 ns. A transient of the release
showed why. vcm_rf was clamped to vdd in power-down and slewed down 1.35 V
into the 4 pF of the RF coupling network at 50 uA for 300 ns. Meanwhile
the level devices were off, so vbp fell to vss, the tails ran fully on,
and xm_sink_bp sat in deep triode. When vbp came back, the charge of its
gate moved vbn by 2 mV and the reference current by 2.7%. vcm_rf is now
clamped to vss in power-down, and a switch (xm_sw_copy) opens the pair
replica there, so vcm_rf rises 0.25 V after release instead of falling
1.35 V. The restart from a pd release at ss_cold came to 49 ns (sim,
startup, schematic, read from the vbn device) and is 130 ns with every
block extracted (restart_ns of the startup bench in .ci/run on ad6cfac,
read from xr_deg), against 218 ns before. The row's figure at ss_cold is
now set by the 100 ns supply ramp instead, at 237 ns in the same run, so
ref_startup itself did not come down, and the wake-up at ss_cold is
255 ns against 249 ns before. The slow part of both is the creep noted
below.

Start-up figures read from nets
-------------------------------

benches/startup.sp read the reference and start-up branch currents from
device probes, which extraction renames. The reference current is now the
drop across xr_deg divided by the resistance of a bench copy of xr_deg at
the same corner, and the start-up branch has a supply pin of its own
(vdd_start) with a meter source in the bench. The branch figure now counts
what the branch draws from its supply, so the kick device's current into
vbn is no longer part of it. The two readings of the reference settle
differently. At ss_cold on the schematic the drop across xr_deg settles
in 150 ns after a pd release against 49 ns for the vbn device, because the
drop approaches its final value by a slow creep of about 1% that the vbn
device does not show. The cause of the creep was not traced.

Gate straps on the wrong row of the reference layout
----------------------------------------------------

The first build of layout/ref.tcl had 48 metal1 minimum-area errors on
gate contacts. The gate height w / 2 was computed in integer arithmetic
for the devices of integral width, so their straps sat at the middle of
the device and left the contacts bare. The script divides by 2.0.

Resistor lengths on the generator's grid
----------------------------------------

The res_high_po generators round l to 10 nm, so xr_headroom at 36.07 um
drawn as two equal segments would have extracted as two 18.04 um strips.
It is drawn as 18.04 plus 18.03 um, which LVS matches to the schematic.

MIM units add compensation on vsink
-----------------------------------

The extraction of each cap_mim_m3_1 unit adds about 36 fF of metal4 to
metal3 coupling beside the device, so vsink carries 170 fF of wiring in
the drawn CMFB amplifier (make parasitics), about 5% more compensation
than the 3.2 pF of the schematic. The loop's phase margin at ss_cold
moved from 78.3 to 78.9 deg (sim, cmfb_loop, extracted).

Extracted blocks slowed every transient
---------------------------------------

With every block extracted, one conv_gain run at tt took 420 s against
90 s on the schematic (sim, conv_gain), and the wake-up run at ss_cold
716 s. Magic extracts every finger as a device of its own, so the bias,
CMFB and reference went from 76 instances to 174, and every wire adds a
capacitor. The estimated CI load was over 200 CPU-minutes. The transient
decks now use the KLU solver, 1.5 times faster on the same deck, and the
RF decks cap the step at 10 ps instead of 5 ps, which leaves four points
on each 40 ps LO edge and cuts the time points by 44%. On the schematic
at tt the gain moved from 12.811 dB to 12.818 dB with the 10 ps cap
(ngspice on the conv_gain deck, both read by meas/fft.tcl). A 100 ns
settling time gave the same gain as 200 ns to 0.0001 dB, but the deck
keeps 200 ns. The whole CI run then took 27 min 13 s and 109 CPU-minutes
(.ci/run on a fresh clone of ad6cfac), and 32 min 0 s and 128
CPU-minutes on a second clone (40a648b), where the mixer's fault reruns
alone took 1002 s.

Resistor values differ between the kit's model libraries
--------------------------------------------------------

The kit holds two ngspice model libraries. signoff simulates the combined
one (libs.tech/combined, section tt), in which each width-specific
res_high_po model, such as sky130_fd_pr__res_high_po_0p35, is the generic
model at its generator width. The older library in libs.tech/ngspice fits
each width on its own. A comparison in the older library found the
width-specific models 11 to 13% above the generic one at 0.35 um and took
that for the simulated value, which would put the CM sense at 108.8 kohm a
side against the 100 kohm of its sizing comment. In the combined library
the resistor values in the sizing comments were within 5%. The comments now
give its values, and the divider current, the reference current and the
fold replica's drop come from an operating point.

``make passives`` runs benches/passives.sp at tt (1.8 V, 27 C, typical
resistors and capacitors) on each library, with 0.1 V across every strip.
It fails if a res_high_po size in cells/ has no row. The figures below come
from its run on commit c39725f.

Step cap and settling of the transient decks
--------------------------------------------

The step cap and the settling time of the transient decks are .param
values (max_step and settle in benches/conv_gain.sp, max_step in
benches/wakeup.sp and model/commutation.sp), so that signoff sim can sweep
them with --at. Every figure below was taken on the extracted blocks and
compared with the previous 10 ps cap and 200 ns settling on the same
machine. The cap was then set to 40 ps in all three decks, and the
conv_gain deck keeps 200 ns. The gain figures in this section were read by
a DFT that lost part of the 2.41 GHz pin tone, and the gain decks are back
at 10 ps (see "Gain read high at a coarse step" below). model/wake.sp keeps its 1 ns cap, since it has no LO and
runs in about 7 s.

A 100 ns settling read the gain 1.74 dB low at ss_cold, although it moved
nothing at tt, and 150 ns still read it 0.75 dB low. At ss_cold the mixer
is still settling after its initial operating point, and the supply power
averaged over the window rises from 2.61 mW (from 100 ns) to 2.97 mW (from
200 ns). A 300 ns settling gave the 200 ns gain within 0.002 dB. The
earlier check of 100 ns, on the schematic at tt alone, had missed this.

Gain and supply power of the conv_gain deck, from
``signoff sim -j 4 signoff/ronquad.toml conv_gain --corner tt,ss_cold --at max_step=10p,20p --at settle=200n,100n``
(decks of commit 2a6cfb6) for the 10 ps and 20 ps rows at 100 ns and
200 ns, and ``signoff sim -j 1 signoff/ronquad.toml conv_gain --corner CORNER --at flo=2.4e9 --at max_step=CAP --at settle=TIME``
for the others (2a6cfb6, ff_hot on 6d904ba). Time is the user and system
time of /usr/bin/time for a run of its own, and the wall time of each run
folder for the four runs at a time of the sweep, where one run had one
core.

.. list-table::
   :header-rows: 1

   * - Strip
     - Model, l (um)
     - Combined (kohm)
     - ngspice, width-specific (kohm)
     - ngspice, generic (kohm)
     - Difference in ngspice (%)
   * - xrs_p1 to xrs_n6 (ronquad_load)
     - 0p35, 15.86
     - 16.74
     - 18.31
     - 16.37
     - +11.9
   * - xr1 to xr5 (ronquad_cmfb)
     - 0p35, 40
     - 40.76
     - 45.11
     - 39.82
     - +13.3
   * - xrdeg (ronquad_cmfb)
     - 0p35, 20
     - 20.86
     - 22.90
     - 20.39
     - +12.3
   * - xrb ties (ronquad_rfin, ronquad_loin)
     - 0p69, 15.5
     - 7.826
     - 8.020
     - 7.653
     - +4.8
   * - xr_deg (ronquad_ref)
     - 1p41, 28.37
     - 6.812
     - 6.785
     - 6.658
     - +1.9
   * - xr_headroom (ronquad_bias)
     - 1p41, 35.14
     - 8.371
     - 8.342
     - 8.180
     - +2.0
   * - xr_headroom as drawn
     - 1p41, 2 x 17.57
     - 8.649
     - 8.608
     - 8.457
     - +1.8
   * - xr_fold (ronquad_bias)
     - 1p41, 42.76
     - 10.13
     - 10.09
     - 9.894
     - +2.0
   * - xr_fold as drawn
     - 1p41, 2 x 21.38
     - 10.40
     - 10.36
     - 10.17
     - +1.8
   * - xrl_p1 to xrl_n2 (ronquad_load)
     - 5p73, 14.58
     - 0.8986
     - 0.8912
     - 0.8790
     - +1.4
   * - xdeg_a to xdeg_d (ronquad_gm)
     - 5p73, 1.54
     - 0.1600
     - 0.1550
     - 0.1577
     - -1.7
   * - xsdeg_pa to xsdeg_nb (ronquad_gm)
     - 5p73, 2.24
     - 0.1996
     - 0.1945
     - 0.1964
     - -1.0

The combined library gives the width-specific and the generic model the
same value in every row. The ngspice library's width-specific models carry
a voltage coefficient, and at 1 V across each strip its 0.35 um rows read
about 1% lower (18.13 kohm for a sense segment). The MIM units read
0.999 pF at 22.2 um and 0.806 pF at 19.93 um in the combined library, and
1.000 pF and 0.808 pF in the ngspice one.

On the combined library the CM sense is 100.5 kohm a side, xrdeg is
20.9 kohm, and the gate ties give 15.6 ns in both coupling networks
(7.83 kohm against two 0.999 pF units in ronquad_rfin, 15.65 kohm against
one in ronquad_loin). An operating point of the whole mixer at tt on the
schematic, with the LO at rest, puts 1.789 V across the divider's five
units (8.8 uA), 21.3 uA through xr_deg, and 0.53 V at 52 uA across xr_fold,
with the fold nodes at 0.47 V. The CMFB loop crosses unity gain at
21.1 MHz on the schematic and at 20.0 MHz with every block extracted, with
79.1 deg of phase margin (``signoff sim -j 1 signoff/ronquad.toml
cmfb_loop --corner tt`` on c39725f). On the ngspice library the sense would
be 109.9 kohm a side and the ties 16.0 ns.

layout/bias.tcl draws xr_headroom and xr_fold as two series strips each,
while the schematic names one. The extra pair of heads adds 3.3% and 2.7%,
which LVS does not see because it merges series strips and compares w and
l only. The same operating point with every block extracted gives 0.466 V
across the drawn xr_headroom against 0.453 V on the schematic.

Schematic and extracted gain compared on the support blocks
-----------------------------------------------------------

The project's own check first asked that the conversion gain at tt on the
schematic and on the extraction agree within 0.3 dB. It compared 12.82 dB
with every block as a schematic (``signoff sim conv_gain --corner tt
--schematic``) against 12.21 dB with every block extracted (.ci/run on
ad6cfac), 0.61 dB apart. The core's schematic has carried no wiring
estimate since the core was drawn, so nearly all of that difference is the
core's own wiring, most of it on the fold nodes, which
signoff/ronquad_core.toml already judges on the extracted core. The five support blocks drawn last cost 0.03 dB
(12.23 dB with the core alone extracted). The comparison was therefore
withdrawn.

The check now holds the five support blocks (ronquad_ref, ronquad_bias,
ronquad_cmfb, ronquad_rfin and ronquad_loin) as schematics with the core
extracted, against every block extracted, within 0.3 dB.
benches/support_schematic.toml is signoff/ronquad.toml with layout = ""
for those five blocks, and it is kept out of signoff/ so that CI does not
run it. ``make support_gain`` runs conv_gain at tt on both configurations
side by side and fails if the two gains differ by more than 0.3 dB or if
either run prints none. Both runs set flo to the deck's own 2.4 GHz, so
that the rows at 2.3 and 2.5 GHz are not simulated as well. signoff then
prints those rows with the 2.4 GHz figure, which is not a sign-off. On
c39725f the target gave 12.238 dB with the support blocks as schematics
and 12.209 dB with every block extracted, 0.029 dB apart, in 3 min 8 s.
The run's netlist held the core's extraction and the five schematics. On
cd2c264, with the corrected DFT and the 10 ps cap, it gave 12.223 against
12.194 dB, again 0.029 dB apart, in 2 min 54 s.

Macro pins two microns off the core's
-------------------------------------

The first build of layout/macro.tcl placed ronquad_core by its origin,
while its outline starts at x = -2 um where its vss strip runs, so every
pin of the core sat 2 um right of the wiring. LVS found g_p, g_n, lg_p and
lg_n open at the core (signoff extract signoff/ronquad_macro.toml). Every
block is now placed by the lower-left corner of its outline after its turn
or mirror. The same build had 30 metal3 minimum-area errors on 0.4 um via
pads (0.24 um2 is the minimum) and 16 via2 enclosures short of 0.085 um at
the tops of the CMFB pin drops. The pads are 0.5 um and the drops run
0.23 um past their vias.

Gate and IF pairs coupled across the macro
------------------------------------------

The first wiring closed the gate pairs to the core's pin pitch right at the
coupling networks, so g_p and g_n ran 0.3 um apart for 26 um, and the IF
lines kept the core's 0.5 um gap for 93 um to the edge. The top-level
wiring added 3.2 fF between g_p and g_n, 1.7 fF between lg_p and lg_n and
5.8 fF between if_p and if_n (make parasitics, the macro's extraction less
each block's own, on commit 39a53ac). The gate lines now keep the pitch of
their networks' pins until about 2 um before their first turn into the
core, and the IF lines spread to a 3.5 um pitch once vcm has crossed them. The added coupling fell
to 1.4, 1.1 and 1.7 fF (make parasitics on commit 733eaed).

   * - Corner
     - Step cap (ps)
     - Settling (ns)
     - Gain (dB)
     - Power (mW)
     - Time (s)
   * - tt
     - 10
     - 200
     - 12.2088
     - 5.112
     - 189
   * - tt
     - 10
     - 100
     - 12.2088
     - 5.112
     - 164
   * - tt
     - 20
     - 200
     - 12.2144
     - 5.112
     - 136
   * - tt
     - 20
     - 100
     - 12.2144
     - 5.112
     - 111
   * - tt
     - 40
     - 200
     - 12.2158
     - 5.110
     - 121
   * - ss_cold
     - 10
     - 200
     - 12.2380
     - 2.969
     - 205
   * - ss_cold
     - 10
     - 100
     - 10.4939
     - 2.611
     - 165
   * - ss_cold
     - 20
     - 200
     - 12.2358
     - 2.969
     - 142
   * - ss_cold
     - 20
     - 100
     - 10.4922
     - 2.611
     - 132
   * - ss_cold
     - 20
     - 150
     - 11.4887
     - 2.858
     - 130
   * - ss_cold
     - 20
     - 300
     - 12.2378
     - 2.971
     - 153
   * - ss_cold
     - 40
     - 200
     - 12.2375
     - 2.968
     - 115
   * - ff_hot
     - 40
     - 200
     - 10.7520
     - 8.665
     - 100

At 40 ps the gain moved by +0.0070 dB at tt and -0.0005 dB at ss_cold,
and at 20 ps by +0.0056 dB and -0.0022 dB. The LO edges are 40 ps long
and set breakpoints of their own, so a cap of 40 ps saves only 10 to 20%
over 20 ps. The wakeup deck gave the same wake_ns at every cap, from
``signoff sim -j 1 signoff/ronquad.toml wakeup --corner CORNER --at max_step=CAP``
(2a6cfb6):

.. list-table::
   :header-rows: 1

   * - Corner
     - Step cap (ps)
     - wake_ns
     - Time (s)
   * - tt
     - 10
     - 142.95
     - 359
   * - tt
     - 20
     - 142.95
     - 272
   * - tt
     - 40
     - 142.95
     - 184
   * - ss_cold
     - 10
     - 254.95
     - 334
   * - ss_cold
     - 20
     - 254.95
     - 250
   * - ss_cold
     - 40
     - 254.95
     - 177
   * - ff_hot
     - 40
     - 106.95
     - 187

The model bench runs the whole mixer's conv_gain deck beside its five
block decks, two ngspice processes at once, each deck in its own folder.
At 10 ps its figures at tt were the same to every printed digit as those
of the serial bench of commit 9b9a767, and the wall time of a corner fell
from 330 s to 213 s for about the same CPU time (327 s against 331 s).
The mixer's deck took 198 s, and the five block decks 114 s one after
another, 78 s of it commutation. At 40 ps the mixer's deck took 100 s against 59 s for the
other five, so a third process could not shorten the bench. The figures
come from ``signoff sim -j 1 signoff/ronquad.toml model --corner CORNER``
on 2a6cfb6 (10 ps) and 6d904ba (40 ps):

.. list-table::
   :header-rows: 1

   * - Corner
     - Step cap (ps)
     - gain_model_db
     - gain_transistor_db
     - Commutation
     - t_wake_ns
     - Wall (s)
     - CPU (s)
   * - tt
     - 10
     - 12.2082
     - 12.2088
     - 0.637069
     - 101.739
     - 213
     - 327
   * - tt
     - 40
     - 12.2054
     - 12.2158
     - 0.636770
     - 101.739
     - 112
     - 172
   * - ss_cold
     - 10
     - 12.2483
     - 12.2380
     - 0.636428
     - 210.989
     - 225
     - 343
   * - ss_cold
     - 40
     - 12.2425
     - 12.2375
     - 0.636024
     - 210.989
     - 108
     - 182

Against the previous 10 ps, the model's gain moved by -0.003 dB at tt and
-0.006 dB at ss_cold, and IIP3 stayed at 4.21 dBm and 3.08 dBm.

Scaled from the fresh-clone runs of 9b9a767 and 40a648b by the run times
above, the whole CI run was estimated at about 21 to 25 minutes and 97
CPU-minutes with the macro's configuration. The fresh-clone .ci/run of
1676b3d, with the macro, took 15 min 47 s and 67.6 CPU-minutes, because
each block configuration's three conv_gain runs took 256 to 269 s in all
and the macro's 295 s, where 350 s a run had been assumed. make check
(signoff/check.tcl) now gives signoff/ronquad.toml three jobs and six of the eight
cores, since each model corner can hold two decks, and starts each block's
configuration on one core as the cores free up, the longest first.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Estimated wall time (s)
     - Estimated CPU (min)
     - Where it goes
   * - ronquad
     - 1000 to 1100
     - 45
     - rows at -j 3 (about 650 to 700 s), then the model's fault at three
       corners in series (about 350 s)
   * - ronquad_macro
     - 1100 to 1150
     - 18 to 19
     - conv_gain at three corners on one core, about 350 s each
   * - ronquad_bias
     - 570
     - 9.5
     - wakeup at three corners
   * - ronquad_core, ronquad_rfin, ronquad_loin
     - 355 each
     - 6 each
     - conv_gain at three corners
   * - ronquad_ref
     - 195
     - 3.3
     - startup at three corners
   * - ronquad_cmfb
     - 25
     - 0.4
     - cmfb_loop at three corners

With the macro, its configuration and ronquad_bias start beside
signoff/ronquad.toml, and ronquad_loin is the last to start, when the
mixer's configuration ends. A machine of 2 cores runs signoff/ronquad.toml
alone on both cores and then two block configurations at a time, which
should take about 60 minutes, or about 75 with the macro.

Noise estimate taken at the IF
------------------------------

The noise bench first took .noise at the 10 MHz IF with the quad frozen in
each state, and gave a DSB estimate of 14.65 dB at tt, 14.47 dB at ss_cold
and 15.28 dB at ff_hot (.ci/run on 1676b3d) against the stretch limit of
12 dB. At 10 MHz the folding sinks give 67% of the output noise, and 86%
of their own noise is 1/f. With the LO running, the quad moves noise that
enters a fold node at 10 MHz up to f_LO +- 10 MHz, so what reaches the IF
is the fold node's noise near f_LO and its odd harmonics.
benches/noise.sp now takes the frozen .noise at f_RF = 2.41 GHz in both
states and prints nf_dsb_db from it, with the 10 MHz figure beside it as
nf_dsb_if_db. The circuit noise, the input-referred noise less the 100 ohm
source's own and averaged over the two states, is counted at the IF as in
the frozen state, while each sideband's signal sees (2/pi)^2 of the frozen
gain. The circuit noise is therefore scaled by pi^2/8 against the source
at 290 K.

The figures below come from ``signoff sim -j 1 signoff/ronquad.toml noise
--corner CORNER`` on commit 2a6600c, with every block extracted and again
with ``--schematic``, 4 to 7 s a corner. The f_RF estimate meets 12 dB at
every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - nf_dsb_db, extracted (dB)
     - nf_dsb_if_db, extracted (dB)
     - nf_dsb_db, schematic (dB)
     - nf_dsb_if_db, schematic (dB)
   * - tt
     - 10.66
     - 14.65
     - 10.48
     - 14.63
   * - ss_cold
     - 10.45
     - 14.48
     - 10.28
     - 14.50
   * - ff_hot
     - 11.03
     - 15.28
     - 10.83
     - 15.20

``make noise_split CORNER=CORNER`` (benches/noise_split.sp with
meas/noise_split.tcl, 4 s a corner on the schematic, whose device names it
needs) splits the same frozen runs by device group. The shares of the
output noise at tt, mean of the two states, are:

.. list-table::
   :header-rows: 1

   * - Group
     - At 2.41 GHz (%)
     - At 10 MHz (%)
     - 1/f part at 10 MHz (%)
   * - Input pair
     - 33.2
     - 14.4
     - 10.9
   * - Folding sinks
     - 25.1
     - 66.9
     - 86.4
   * - Sink degeneration
     - 14.2
     - 5.6
     -
   * - 100 ohm source
     - 11.2
     - 4.4
     -
   * - Pair degeneration
     - 6.6
     - 2.6
     -
   * - Loads
     - 5.2
     - 1.9
     -
   * - Quad
     - 3.3
     - 3.8
     - 93.4
   * - Tails
     - 0.8
     - 0.3
     -
   * - Next stage
     - 0.37
     - 0.14
     -
   * - Common-mode sense
     - 0.14
     - 0.03
     -
   * - CMFB amplifier, bias and reference
     - under 0.01
     - under 0.01
     -

At ss_cold the sinks give 26.6% at 2.41 GHz and 70.2% at 10 MHz, and at
ff_hot 23.0% and 62.2%, while the pair gives 32.1% and 33.9% at 2.41 GHz.

The loads, the common-mode sense, the next stage and the CMFB amplifier sit
at the IF and are never commutated, while the bench refers them at f_RF. A
source at an IF node and the signal current that the conducting switch
delivers there reach the output through the same IF impedance, so the
referral holds when the source's noise current into the IF nodes is the
same at f_RF as at 10 MHz. meas/noise_split.tcl gives that ratio from the
frozen runs. It is 1.005 for the loads at tt (1.008 at ss_cold, 1.002 at
ff_hot) and 1.000 for the next stage. The sense resistors read 1.3 to 1.8
because of their distributed capacitance, but they carry 0.14% of the
output noise at f_RF, and the CMFB amplifier's differential noise is far
smaller. With the four IF-side groups referred by their 10 MHz noise
current, the schematic estimate moves by -0.003 dB at tt, -0.005 dB at
ss_cold and -0.002 dB at ff_hot (nf_if_side_db against nf_bench_db, which
repeats the bench's figure). The bench's referral was therefore kept.

``make injection CORNER=CORNER`` (benches/injection.sp run by
benches/injection.toml, outside CI) checks the same weighting with the LO
switching. The whole mixer runs with the bench LO and no RF, and a 10 uA
test current enters fold_p, which the extraction keeps by name, so the run
uses every block extracted. One transient has the current at 10 MHz and a
second at f_LO + 10 MHz, with a 10 uA differential test current into the IF
nodes at 20 MHz beside it. meas/fft.tcl reads each IF tone over three IF
cycles after 200 ns of settling, against a reference column that holds the
IF amplitude the frozen quad would give for the same current. That
frozen-state transfer from fold_p to the IF at 10 MHz, the share of the
fold current that reaches the IF at f_RF against 10 MHz, and the frozen IF
impedance come from AC runs of the same deck with the quad gates held at
vcm_lo +- 0.3 V through 50 ohm, mean of the two states. The expected ratio
at f_LO + 10 MHz is 2/pi times that share times the switched IF impedance
over the frozen one. Runs on commit 2a6600c, about 1 min 52 s a corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Frozen transfer (ohm)
     - IF from 10 MHz (uV)
     - Against frozen (dB)
     - IF from f_LO + 10 MHz (mV)
     - Against frozen (dB)
     - Fold share at f_RF (dB)
     - Switched IF impedance (dB)
     - Expected (dB)
   * - tt
     - 1348
     - 2.51
     - -74.6
     - 7.35
     - -5.13
     - -0.51
     - -0.64
     - -5.07
   * - ss_cold
     - 1611
     - 3.02
     - -74.5
     - 8.65
     - -5.25
     - -0.60
     - -0.67
     - -5.19
   * - ff_hot
     - 970
     - 1.87
     - -74.3
     - 5.50
     - -4.78
     - -0.35
     - -0.51
     - -4.78
   * - tt, schematic
     - 1352
     - 0.00023
     - -155.4
     - 7.81
     - -4.61
     - -0.24
     - -0.40
     - -4.56

The current at f_LO + 10 MHz arrives with 0.537 to 0.567 of the frozen
transfer, within 0.07 dB of the expected ratio at every corner. These
figures were read before the DFT was corrected (see "Gain read high at a
coarse step"), which had read the 2.41 GHz reference column 0.15 dB low.
With the corrected DFT, ``make injection CORNER=tt`` on the deck of 6111a9d reads
-5.27 dB against -5.07 dB expected. Of the 0.2 dB, about 0.12 dB is the
deck's 40 ps step cap, which reads the IF low as in the conv_gain deck,
and the deck keeps 40 ps because the figure only shows the order of the
effect. The 10 MHz
current leaves 2 to 3 uV on the extraction, which is the response to the
current and not a settling floor, because a run with the current's sign
turned (``--at test_current=-10u`` at tt) reads the same 2.51 uV with its
phase turned by 180 degrees. The schematic, which is symmetric, gives
0.23 nV.

The estimate leaves out the following:

- The switches' own 1/f noise. The quad's noise at 10 MHz is 93% 1/f in the
  frozen run, and with the LO running it reaches the IF through the LO
  transitions, by moving the switching instants against the fold node's DC
  current and through the fold capacitance. The frozen run at f_RF holds
  only the switches' noise at f_RF.
- The noise of the LO transitions. While both switches of a pair conduct,
  their channel noise and the LO source's noise reach the IF. The same
  transitions carry charge from one IF node to the other, a shunt of about
  41 kohm differential at tt (from the switched IF impedance above), whose
  noise the frozen runs do not hold. Were it the thermal noise of a
  41 kohm resistor, it would add about 9% to the loads' noise, or about
  0.5% of the output noise at tt. That figure is an estimate, not a run.
- Folding from the LO's odd harmonics where the fold node is not white.
  nf_harmonics_db of make noise_split takes the fold side and the source
  from the upper sidebands of the first, third and fifth LO harmonics, each
  at (2/(n pi))^2 a sideband, with the weight of the higher harmonics on the
  fifth. It gives 10.42 dB against 10.48 dB at tt, 10.20 against 10.28 dB at
  ss_cold and 10.82 against 10.83 dB at ff_hot (schematic). The lower
  sidebands and the LO's finite edges, which weaken its higher harmonics,
  are not in it.
- The RF coupling network. The bench drives the gate nets from the 100 ohm
  source through 50 ohm a side, so ronquad_rfin's loss and the noise of its
  gate ties are not in the figure. This was not run.
- The fold node's low-frequency noise that the LO's asymmetry passes to the
  IF. By the injection run it reaches the IF at about -75 dB of its frozen
  transfer on the extraction, which is negligible at 10 MHz.

Collapsed operating point in the injection deck at ss_cold
----------------------------------------------------------

The first injection run at ss_cold read the frozen transfer from fold_p at
805 ohm, half the schematic's 1613 ohm, and the f_LO + 10 MHz current
0.77 dB above the frozen transfer. In the first frozen state the whole
mixer's operating point had settled with vsink at 0 V and both IF nodes and
fold nodes at vdd, while the second state was right. The deck now sets a
nodeset of 0.6 vdd on both IF nodes, and it checks the IF common mode after
each frozen operating point and over each transient window against 0.4 to
0.8 vdd. Out of range, it quits before it writes its tones files, so the
measurement fails. A copy of the deck without the nodeset fails that way
at ss_cold.

Two-tone IIP3 of the macro against the model
--------------------------------------------

The model's IIP3 comes from a cubic term fitted to a DC sweep of the gate
nets into the frozen quad and its loads. benches/two_tone.sp measures it on
the drawn macro instead, with the conv_gain deck's LO, source, next stage,
step cap and settling, and two tones of 46 mV emf at f_LO + 10 MHz and
f_LO + 11 MHz, about -19.9 dBm a tone at the pins. meas/two_tone.tcl reads
the tones, the IF fundamentals and the products at 9 and 12 MHz over 1 us,
whole periods of every tone and of the LO, and refers every level to
100 ohm through the model bench's own procedures. At tt a second run 6 dB
lower (``--at tone_v=23m``) moved IM3 by 18.45 dB, a slope of 3.07, and
IIP3 from 3.47 to 3.70 dBm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Macro IIP3 (dBm)
     - Model IIP3 (dBm)
     - Model less macro (dB)
   * - tt
     - 3.47
     - 4.21
     - +0.74
   * - ss_cold
     - 1.90
     - 3.08
     - +1.18
   * - ff_hot
     - 1.40
     - -1.23
     - -2.63

The macro's figures come from ``signoff sim -j 1 records/macro.toml
two_tone --corner tt`` and ``signoff sim -j 2 records/macro.toml two_tone
--corner ss_cold,ff_hot``, the model's from ``signoff sim -j 1
signoff/ronquad.toml model --corner CORNER``, all on aa3c641. A run takes
about 150 s.

A 2.41 GHz tone read on ngspice's own time points loses 0.15 dB at the
40 ps step cap, because the DFT integrates the straight lines between
points. meas/two_tone.tcl therefore scales each pin tone by what the known
source emf loses on the same points. A run at tt with ``--at
max_step=10p`` gave the tone level within 0.004 dB of the 40 ps run and
IIP3 3.52 dBm, 0.06 dB above it, although its IF fundamentals were
0.12 dB higher.

The cause was found with runs at about -20.6 dBm a tone at the gate nets,
every block extracted (benches/two_tone_blocks.toml). benches/two_tone_frozen.sp
holds the quad in one state with the LO nets driven as in the model's
decks, and benches/two_tone_gate.sp is the whole mixer without its RF
coupling network, with the bench LO. With ``--at short_if=1`` the IF nodes
are shorted by 1 uF and the IF current is read. Every figure is referred
to the differential gate voltage. The macro's figure less 20 log of the
pin-to-gate ratio of the model bench (0.934, 0.940 and 0.926) agrees with
the gate-driven switching run within 0.04 dB.

.. list-table::
   :header-rows: 1

   * - Run (gate-referred IIP3, dBm)
     - tt
     - ss_cold
     - ff_hot
   * - DC sweep, (4/3 abs(c1/c3))^0.5 from the model bench
     - 3.62
     - 2.56
     - -1.87
   * - frozen, 10 MHz, loads, -32.6 dBm a tone
     - 3.56
     - 2.54
     - -2.01
   * - frozen, 10 MHz, loads
     - 2.22
     - 2.23
     - -2.18
   * - frozen, 10 MHz, IF shorted
     - 4.82
     - 2.50
     - 4.12
   * - frozen, 2.41 GHz, loads
     - 3.59
     - 1.49
     - 4.34
   * - frozen, 2.41 GHz, IF shorted
     - 3.51
     - 1.43
     - 4.23
   * - switching, IF shorted
     - 3.73
     - 2.05
     - 4.58
   * - switching, loads
     - 2.89
     - 1.40
     - 0.69
   * - macro, pin-referred IIP3 less 20 log of the pin-to-gate ratio
     - 2.87
     - 1.36
     - 0.73

The frozen runs are ``signoff sim -j 1 benches/two_tone_blocks.toml
two_tone_frozen --corner CORNER``, at 10 MHz with ``--at max_step=1n``
(``--at tone_v=10.5m`` for the low level) and at 2.41 GHz with ``--at
f1=2.41e9``, on aa3c641, whose deck wrote the IF current to if_current.txt
for meas/two_tone.tcl. The switching runs are ``signoff sim
benches/two_tone_blocks.toml two_tone_gate``, with loads on aa3c641 and
shorted on 70493d3. A frozen run at 10 MHz takes 8 s, one at 2.41 GHz
65 s, and a switching run about 150 s.

The fit is not in error. At -32.6 dBm the frozen two-tone at 10 MHz agrees
with the sweep's cubic within 0.15 dB at every corner, so model/fit.tcl and
meas/polyfit.tcl were left unchanged. The difference lies in what a frozen
DC sweep holds that the running mixer does not:

- The sweep sees the IF swing at the frozen DC gain (17.8 dB from gate to
  IF at tt), and the switches and loads under that swing set much of its
  cubic. Shorting the IF at 10 MHz raises the frozen IIP3 by 1.2 dB at
  tt and 6.0 dB at ff_hot over the sweep, and barely moves it at ss_cold.
  In the running mixer the IF swing is about 5 dB smaller (12.6 dB from
  gate to IF at tt), and the IF side costs 0.84, 0.66 and 3.88 dB
  (switching runs, loads against IF shorted).
- At 2.41 GHz part of the RF current flows into the fold node's
  capacitance, and the share depends on the conducting switch's
  current-dependent conductance. With the IF shorted, moving the frozen
  tones from 10 MHz to 2.41 GHz costs 1.31 dB at tt and 1.07 dB at ss_cold,
  and gains 0.11 dB at ff_hot. The sweep cannot see this.
- The switching itself adds 0.22, 0.63 and 0.35 dB (switching against
  frozen at 2.41 GHz, both with the IF shorted).

At tt and ss_cold the fold node's loss is the larger term, so the model
is optimistic by 0.7 and 1.2 dB. At ff_hot
the sweep's IF-side cubic, taken at the frozen gain, is far larger than in
the running mixer, so the model is pessimistic by 2.6 dB. The iip3 row
holds at every corner with both figures.

Gain read high at a coarse step
-------------------------------

meas/dft.tcl integrates the straight lines between ngspice's time points.
A 2.41 GHz tone has about ten points a period at a 40 ps cap, and the
straight lines lose part of its amplitude, so the RF pin tone read about
0.15 dB low and the gain 0.15 dB high. The error was seen while the
two-tone bench was written, whose script scales each pin tone by what the
known source loses on the same points. It had hidden a second error. At
40 ps the simulated IF itself comes out 0.12 dB low, and the two cancelled,
so the step-cap table above showed the 40 ps cap within 0.007 dB of the
10 ps one.

dft::tone now divides each amplitude by what a pure tone of the same
frequency and phase keeps on the same time points. A tcltest case with
about ten uneven points a period reads the gain within 0.005 dB, and fails
without the division. With it, the gain at each cap, from
``signoff sim -j 4 signoff/ronquad.toml conv_gain --corner tt,ss_cold --at flo=2.4e9 --at max_step=10p,20p,40p``
(decks of 7c50c13, meas/dft.tcl of d82352a, every block extracted), with
the wall time of each run folder, is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Cap (ps)
     - Gain (dB)
     - Time (s)
   * - tt
     - 10
     - 12.194
     - 156
   * - tt
     - 20
     - 12.165
     - 120
   * - tt
     - 40
     - 12.070
     - 91
   * - ss_cold
     - 10
     - 12.223
     - 160
   * - ss_cold
     - 20
     - 12.186
     - 104
   * - ss_cold
     - 40
     - 12.092
     - 79

The error falls as the square of the cap, so 10 ps lies within about
0.01 dB of a finer step. Neither 20 ps (0.03 and 0.04 dB) nor 40 ps
(0.12 and 0.13 dB) keeps the gain within 0.02 dB of 10 ps, so
benches/conv_gain.sp and model/commutation.sp return to 10 ps. Gear
integration and trtol=1 were tried at tt on copies of the deck and read
worse or no better (11.725 and 12.042 dB with gear at 40 and 20 ps,
12.066 and 12.157 dB with trtol=1). The wakeup deck keeps 40 ps, since
wake_ns compares the IF with its own final amplitude and was the same at
every cap. benches/two_tone.sp keeps 40 ps as well, because IIP3 moved by
0.06 dB at 10 ps.

The model bench at tt with both decks at 10 ps
(``signoff sim -j 1 signoff/ronquad.toml model --corner tt``, 173 s)
gives a commutation factor of 0.636, a model gain of 12.194 dB against
12.194 dB on the transistors, and an IIP3 of 4.21 dBm.

Noise over its stretch row at ss, 85 C, 1.62 V
----------------------------------------------

Once the noise bench referred the circuit noise to the input at f_RF,
nf_dsb read 10.66 dB at tt, 10.45 dB at ss_cold and 11.03 dB at ff_hot
(signoff sim of the noise bench, every block extracted), but 12.43 dB at ss, 85 C, 1.62 V with
high resistors, against the stretch row's 12 dB (make crossings on
66ecc87). The two cold crossings read 9.5 and 9.7 dB and the three hot
ones 11.6 to 12.4 dB, so the figure follows temperature first. At
ss_hot_low the slow process and the hot channel also take the most
transconductance from the pair, and the gain there is 11.45 dB against
12.19 dB at tt. No change was made, because nf_dsb is a stretch row and
gates nothing. Raising the pair's current at heat would cost supply power,
which already reads 6.21 mW at ff, 85 C, 1.98 V with high resistors.

Records and crossings runners
-----------------------------

The first make records_transistors on the signoff sim runner read no
figures, because its reader expected signoff sim's last line to say
"Configured netlists" and a run with extracted blocks says "Extracted
netlists". The reader now takes both words, and the logs of that run were
read again through it before the records were made. The first make
crossings counted offset as failed at every crossing, because a bench run
with samples alone prints only its mismatch summary. The crossings script
now reads that summary as the run's figure.

The second make records marked the model, two-tone and wake-up records
"with uncommitted changes", because the parts that ran first had already
rewritten their own records. The commit check now leaves out the records
and the crossings report that a run rewrites, and those three records were
made again on 045bf6b.

meas/two_tone.tcl gave an IIP3 for any record whose products lay under
its fundamentals, so a dead mixer whose IF holds only a residue could
print a figure near its input level. It now gives none unless the
products lie 20 dB or more under the fundamentals (43 to 47 dB in the
records), and a tcltest case of a dead mixer must fail.

Two shaping poles left the quadrature to the RC corner
------------------------------------------------------

A Fourier-series calculation of the LO path (the bench LO, ronquad_loin,
a two-section RC ladder of 1 kohm and 66 fF and the polyphase network,
each zero crossing taken as a comparator would) gave I/Q crossings 2.1
degrees from quadrature at the nominal RC, but 6.7 and -7.0 degrees with
every R and C at 0.78 and 1.28 times nominal. Loaded sections spread
their poles apart, so the ladder took the third harmonic down by only
about 5 times, and the network turns that harmonic by 90 degrees where a
quarter-period delay needs 270. Two more ladder sections still left 6
degrees at the corners and cut the fundamental to 9 mV.

Poles that follow the network do not move the fundamental's quadrature
if they are alike in I and Q, so the limiting buffers carry them. Each
path starts with three AC-coupled, resistor-loaded pairs with a pole near
1.3 GHz. The same calculation with three isolated poles of 0.4 to 1 GHz
after the ladder gave under 1 degree over the RC corners and a 0.6 to 1.6
times spread of those poles. The ladder now rises in impedance (500 ohm
with 100 fF, then 1 kohm with 51 fF, then the network at 2 kohm and
32.8 fF), which gives 60 mV peak at each network output at tt against
38 mV for equal sections. Figures from scratch scripts outside the
project.

Self-biased inverters have no gain at ss_cold
---------------------------------------------

The first buffers were chains of inverters, each AC-coupled and held at
its own threshold by an 80 kohm feedback resistor. At tt an inverter of
0.42 and 1.0 um passed 12 uA at its threshold with a gain of 3.3 at
2.4 GHz. At ss_cold, at 1.62 V and -40 C, both devices sit under
threshold at the switching point: an inverter of 1 and 2.4 um passed
0.87 uA there, with a gain of 0.71 at 2.4 GHz, and the gates of the LO
bench saw no LO at all (build/lo.toml, a configuration of this work,
`signoff sim build/lo.toml lo_path --corner ss_cold`). The feedback
resistor's own capacitance, about 5 fF at each end, also loaded the
small inverters at every corner.

Each output is now driven by biased inverters, whose current is set at
every corner (section "Resistor-loaded pairs lack gain at ss_cold").

Resistor-loaded pairs lack gain at ss_cold
------------------------------------------

The second buffers kept the AC-coupled pairs, with their gates at vcm_lo
and resistor tails, so their current follows the reference and falls at
ss_cold. Each pair gave a gain of only 1.3 to 1.8 at 2.4 GHz there, since
its own poles lie near 1.3 GHz. A third pair with a mirrored tail of about
300 uA and a 2.7 kohm load, meant to swing 1.1 V a side into one
self-biased output inverter, swung only 0.42 V at ss_cold because its
input did not switch it, and the gates saw 0.03 to 0.07 V. Driving the
gates straight from a pair needs about 0.5 mA for each path into the
quads' 50 fF, so that form was not simulated.

Each output now has one pair followed by three inverters of a biased
kind. The nfet gate is AC-coupled and tied through 40 kohm to a bias
node, a diode fed from vdd through a resistor, so its current follows vdd
less one threshold and holds up at ss_cold. The pfet gate is coupled
apart and self-biased from the output through 80 kohm, so it passes the
nfet's current. Unlike a self-biased inverter, the stage keeps its gain
where both thresholds add up to the supply. The gates then see 0.94 V
peak-to-peak at ss_cold, and the LO path takes 1.93 mW at tt (commit
3c85985, on a scratch variant of the LO bench with the buffers on a
supply of their own).

A bias for each path spread the phase
-------------------------------------

The first biased inverters took their bias from one diode in each path.
Over 30 fixed-seed samples at tt the phase error then had a sigma of 11.7
degrees and reached 31 degrees, its crossings 39 ps from quadrature with
no duty-cycle error. The delay of a chain of three slewing inverters
follows their current, and the 0.5 um diode of each path set it for every
inverter of that path. One bias branch now serves I and Q, so its
mismatch moves both alike. The 30 samples then gave a sigma of 1.63
degrees and a worst case of 3.36 degrees (commit 4616e98, `signoff sim -j
4 build/lo.toml lo_path --corner tt --samples 30`).

What remained came from the current mismatch of the inverters' nfets,
whose gates sit at the bias while each pfet follows its own nfet. In
twelve samples of a lighter bench, with 50 fF in place of each core's
gates, doubling the nfets and the diode took the sigma from 1.96 to 1.29
degrees, doubling the pfets as well gave 1.77, the same nfets at a quarter
less bias current 1.58, and a pair and loads of twice the area or a wider
output stage alone left it unchanged (scratch variants of this work). The
nfets and the diode are now twice as wide, at 0.2 mW more, and the 30
samples give a sigma of 1.09 degrees and a worst case of 2.53 degrees
(commit 3c85985, same command).

LO path bench settling
----------------------

The bench first ran 12 LO cycles. The gates then still drifted by tens of
millivolts from cycle to cycle, because each output coupling settles
through its 40 kohm tie (3 ns) after the first LO edges kick the pairs'
couplings. The biased inverters settle more slowly, since each pfet gate
follows its output through 80 kohm and 50 fF. At ss_cold the phase read
-0.23, -0.73, -0.89 and -0.88 degrees at 24, 30, 40 and 48 cycles, and
the ratio 0.386, 0.422, 0.399 and 0.389 dB, while a 5 ps step cap moved
the phase by 0.01 degrees against 10 ps (commit 4616e98, `signoff sim
build/lo.toml lo_path --corner ss_cold --samples 0 --at cycles=N`). The
bench therefore runs 40 cycles at a 10 ps step, about 20 s of CPU on the
whole ronquad_iq, over the 15 s aimed at. Gate ties of 20 kohm and pfet
feedback of 40 kohm settled within 0.03 degrees by 30 cycles but cut the
ss_cold swing to 0.83 V and left a ratio of 0.78 dB, so they were not
kept.

LO record with a time column for each signal
--------------------------------------------

The bench wrote its record with wr_singlescale, one time column for both
signals, and meas/lo_quad.tcl refused it for its column count. The bench
now writes the plain wrdata record, a time column before each signal.


Step cap and window of the quadrature deck
------------------------------------------

benches/iq.sp keeps the mixer deck's 200 ns of settling and reads one IF
cycle after it, which holds 240 LO and 241 RF cycles and is therefore
coherent. A run of two cycles read the same gains within 0.001 dB and the
same image rejection within 0.001 dB from its last cycle, and from both.

The image rejection moves with the step cap far more than the gains do,
because a change of a tenth of a degree in the I/Q phase moves a 40 dB
figure by about a decibel. The table gives the figures at tt from
``signoff sim -j 2 -D lo_cells=FOLDER signoff/ronquad_iq.toml iq --corner tt --at max_step=CAP``
with the six drawn blocks extracted and ronquad_lopp and ronquad_lobuf of
commit f763023 as schematics from FOLDER (benches/iq.sp of commit
b180840, comments aside). The time of the 10 ps run is the user and system time of a run of
its own. The others are wall times of run folders with two or three runs
at once.

.. list-table::
   :header-rows: 1

   * - Cap (ps)
     - gain_i_db
     - gain_q_db
     - irr_db
     - iq_phase_error_deg
     - Time (s)
   * - 5
     - 11.414
     - 11.419
     - 40.165
     - -1.124
     - 299
   * - 10
     - 11.410
     - 11.417
     - 40.796
     - -1.045
     - 154
   * - 15
     - 11.404
     - 11.415
     - 41.651
     - -0.945
     - 159
   * - 20
     - 11.387
     - 11.414
     - 45.002
     - -0.618
     - 112
   * - 40
     - 11.273
     - 11.437
     - 36.156
     - 1.419
     - 91

Against 10 ps, 15 ps keeps the gains within 0.006 dB but moves the image
rejection by 0.86 dB, over the 0.2 dB allowed, so the deck keeps 10 ps.
Note that 5 ps reads the image rejection 0.63 dB under 10 ps, so a tt
figure near the 40 dB stretch row is uncertain by about that much. Supply
power read 11.56 mW at every cap.

LO path record in one time column
---------------------------------

The first LO path bench (commit f763023) wrote its gate record with
wr_singlescale, one time column for both vectors, while meas/lo_quad.tcl
reads ngspice's default layout of a time column before each vector. Its
post failed at every corner and in all 30 samples (``signoff sim -j 1
-D lo_cells=FOLDER signoff/ronquad_iq.toml lo_path --corner tt``, 19 s a
run), so iq_lo_phase and iq_lo_ratio had no figure. The bench of commit
4616e98 writes the default layout, which the measure reads.

LO buffers oscillating with the LO static
-----------------------------------------

The first whole run of signoff/ronquad_iq.toml (``signoff run -j 3``,
decks of commit 0cf56ba, LO cells of commit 4616e98) ended in SIGNOFF PASS
but took 64.5 CPU-minutes against the configuration's 25, because the
reference start-up bench took 1007, 714 and 896 s at tt, ss_cold and
ff_hot, against 107 s with the LO cells of commit f763023. That deck holds
the LO static. A supply ramp of the whole circuit with the LO static
(scratch deck, schematic, tt) showed each buffer's output stage swinging
1.9 V peak-to-peak at about 200 MHz after the ramp, and the quad gates
1.0 V, while a start from the operating point stayed quiet. Stiffer chain
supplies and a capacitor on the inverter bias did not stop it.

All four outputs moved together. Their gate ties to vcm_lo carried that
common mode into vcm_lo, which is a replica node of about 2 kohm, and the
pair inputs, tied to the same node, followed it. The pair's common-mode
gain and the three inverting stages close a loop with no net inversion,
so the buffers relaxed between the rails. The pair inputs and the quad
gates now tie to two RC copies of vcm_lo (10 kohm and 1.8 pF each,
16 ns), so no common-mode loop closes through vcm_lo. The gate ties carry
no DC current, so the copies sit at vcm_lo. The same ramp then left the
gates quiet to under a nanovolt at tt, ss_cold and ff_hot. The inverter
bias node keeps its 1.8 pF, so no chain hears another through the shared
ties. The LO figures with the LO running did not move (0.216, -0.572 and
-0.660 degrees at tt, ss_cold and ff_hot), and the start-up bench took
141 s at tt.

Quadrature configuration's CPU time
-----------------------------------

With the buffers mended, a whole run (``signoff run -j 3
signoff/ronquad_iq.toml`` on commit fa7b141, beside a make records_iq on
five more cores) ended in SIGNOFF PASS, and its runs took 523 s for the iq
bench at three corners, 534 s for the LO path bench at three corners and
in 30 samples, 442 s for the start-up bench and 10 s for the loop bench,
about 26 CPU-minutes with the fault's three LO path runs. That is over the
configuration's 25. Three changes were measured and kept:

- The LO path bench runs on klu, which reads the same figures and takes
  17.5 s a run in place of 21 s.
- The iq deck starts the LO from its mean, as the LO path bench does, so
  the coupling networks start settled. Its settling went from 200 ns to
  100 ns and then to 50 ns. 50 ns reads the gains within 0.002 dB of
  100 ns at every corner, and the image rejection within 0.02 dB at tt and
  ss_cold and within 0.6 dB at ff_hot, where it reads 78 dB. 100 ns read
  as 200 ns with a pulse LO within 0.01 dB at tt and ss_cold.
- A 5 ns step cap in the start-up deck took the bench from 442 s to 199 s
  but moved the reference's restart at ss_cold from 78.5 ns to 218.9 ns,
  so the deck keeps 2 ns, the mixer's own start-up deck's cap.

A 20 ps cap on the LO path bench moved the tt phase by 0.45 degrees and
30 LO cycles moved the ss_cold ratio by 0.07 dB, so the bench keeps 10 ps
and 40 cycles.

In .ci/run on a fresh clone of c201b9d, ronquad_iq took 1185 s on one job,
19.8 CPU-minutes. make check first gave it one slot beside ronquad.toml's
six, and the times above put the run near 31 minutes (an estimate),
because ronquad.toml's faults run on one core for about nine minutes while
it holds six. ronquad.toml now takes half the cores, and the run ended in
28 min 23 s and 132.1 CPU-minutes.

Planted slip's effect on the image rejection
--------------------------------------------

The planted slip in ronquad_lopp exchanges the resistor and the capacitor
of the Q p arm of the polyphase network. iq_lo_phase reads 41.2 degrees at
tt with it, against 0.22 degrees without. Its effect on the image
rejection was run once outside CI, as the configuration's fault reruns the
LO path bench alone: the iq bench at tt on a copy of commit 5bfb486 with
the patch applied (``signoff sim -j 1 signoff/ronquad_iq.toml iq --corner
tt``, 200 ns of settling and the pulse LO) gave 8.63 dB of image
rejection, with gains of 11.63 and 11.50 dB and a Q phase error of
40.6 degrees, against 48.40 dB without the slip.

CI over 30 minutes on a second fresh clone
------------------------------------------

.ci/run on a fresh clone of cfa484c, which changed only meas/lo_quad.tcl
and its tests after c201b9d, gave the same figures and verdicts but took
31 min 53 s and 143.7 CPU-minutes, against 28 min 23 s and 132.1. The
same configurations ran up to 26% longer (ronquad_ref 220 s against
174 s), and ronquad.toml, the critical path, 1868 s against 1680 s. Its
chain is 1225 s of rows on two jobs and then 642 s of faults, which end
with tail_copy_full_width rerunning the model bench at three corners one
after another. Giving ronquad.toml three jobs again would starve the
block configurations, so the fix lies in that chain itself, for example
a shorter model bench. It is not made yet, and the item stands in
signoff/pending.

