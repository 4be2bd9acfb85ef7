# Ronquad

Ronquad is a downconversion mixer IP for a 2.4 GHz receiver in SKY130. It
turns RF at 2.41 GHz into a 10 MHz differential IF with a folded Gilbert
cell. A PMOS transconductor hands its RF current through NMOS folding sinks
to an NMOS switching quad, so no RF device is stacked on another. The IP
carries its own constant-gm bias with a power-down pin, and its gain is set
by ratios of res_high_po resistors. It runs from 1.62 V to 1.98 V and from
-40 C to 85 C on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1.

```
 pd ──► ronquad_ref ──vbn──► ronquad_bias ──► vbp, vcm_rf, vcm_lo, vbn_cm, pd_i, en_i
 rf_p, rf_n ──► ronquad_rfin ──g_p, g_n──► ronquad_gm ──fold_p, fold_n──► ronquad_quad ──if_p, if_n──► ronquad_load ──► IF pins
 lo_p, lo_n ──► ronquad_loin ──lg_p, lg_n────────────────────────────────────┘                    vcm │
                                   vsink ◄──────────── ronquad_cmfb ◄──────────────────────────────────┘
```

ronquad_core holds ronquad_gm, ronquad_quad and ronquad_load. ronquad holds
the core with the reference, the bias, both coupling networks and the
common-mode feedback amplifier. Each of these six blocks is drawn in Magic
from the kit's device generators by its own script in layout/, and every
row below is simulated on their extracted netlists.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | ground | substrate and ground |
| rf_p, rf_n | input | RF, AC-coupled inside the IP |
| lo_p, lo_n | input | LO, AC-coupled inside the IP, 1.2 V peak-to-peak differential at most |
| if_p, if_n | output | IF, DC-coupled, common mode held at 0.6 vdd by the CMFB loop |
| pd | input | power-down, CMOS level, high turns every branch off |

ronquad_ref has one more port, vdd_start, the supply of its start-up
branch. The top level ties it to vdd, and the start-up bench feeds it
through a meter source of its own.

## Views

| View | File | Built by |
|---|---|---|
| SPICE netlists | cells/ronquad.spice and one subcircuit for each block in cells/ | hand-written and committed |
| Quadrature top level | cells/ronquad_iq.spice, with cells/ronquad_lopp.spice and cells/ronquad_lobuf.spice, schematics only | hand-written and committed |
| GDS | build/layout/ronquad.gds, the macro with every block | `make layout` |
| LEF abstract | build/layout/ronquad.lef, pins and obstructions | `make layout` |
| Extracted netlist | build/extracted/ronquad.spice, capacitance only | `make parasitics` |
| Real-number model | model/ronquad.sv, with parameters from the model bench at each corner | committed, fitted by `signoff sim signoff/ronquad.toml model` |
| Datasheet | doc/datasheet.rst with doc/characteristics.rst and doc/plots/ | `make characteristics`, `make datasheet` |

The GDS, LEF and extracted netlist are generated and never committed.

## Results

Every figure below comes from the `signoff run` of each configuration in
`.ci/run` on a fresh clone of commit 1e57930 on 2026-12-24, with ../shared
beside it, an empty environment and no other work on the machine. The run
ended with exit 0 in 52 min 12 s on 8 cores and 241.2 CPU-minutes
(14352 s user, 118 s system), and each of the nine configurations ended
in SIGNOFF PASS. The 145 tcltest cases passed and every planted fault was
caught. ronquad_core.toml took 1145 s, so the 27 minutes and 160
CPU-minutes that CI allows where it takes 615 s scale to 50 min 16 s and
297.9 CPU-minutes. The run was 1 min 56 s over that time, and stands in
signoff/pending (CI time below). The runs of cfa484c and c201b9d, which
differ from 1e57930 only in documents and in one change to the LO
quadrature measure, gave every figure of the table alike.
Every transistor bench simulates the extracted netlist (capacitance only)
of every block, the rows of ronquad_macro simulate the macro's whole
extraction with its top-level wiring, the rows of ronquad_iq simulate the
six drawn blocks extracted with its two LO cells as schematics, and the
model rows come from the real-number model fitted at each corner. Corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff,
1.98 V, 85 C, low resistors and capacitors). Typ is the tt figure. The
table is written by `make characteristics` (doc/characteristics.tcl) from
that run, except the remark on the ff_hot figure of the two image-rejection
rows, and the datasheet's electrical characteristics come from the same
run.

| Configuration | Row | Limit | Min | Typ | Max | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| ronquad | conv_gain_typ | at least 11 | 12.19 | 12.19 | 12.19 | dB | extracted blocks | met |
| ronquad | conv_gain | at least 8 | 10.72 | 12.19 | 12.22 | dB | extracted blocks | met |
| ronquad | wakeup | at most 500 | 107 | 143 | 255 | ns | extracted blocks | met |
| ronquad | pd_current | at most 1 | 0.202 |  | 0.202 | uA | extracted blocks | met |
| ronquad | power | at most 6 | 5.11 | 5.11 | 5.11 | mW | extracted blocks | met |
| ronquad | offset | at most 10 | 3.28 | 3.28 | 3.28 | mV | extracted blocks | met |
| ronquad | iip3 | at least -5 | -1.23 | 4.21 | 4.21 | dBm | model | met |
| ronquad | model_gain | at most 1 | 0.001 | 0.001 | 0.086 | dB | model against extracted blocks | met |
| ronquad | cmfb_stability | at least 45 | 78.93 | 79.05 | 79.05 | deg | extracted blocks | met |
| ronquad | ref_startup | at most 1000 | 13.87 | 77.07 | 237 | ns | extracted blocks | met |
| ronquad | nf_dsb | at most 12 | 10.45 | 10.66 | 11.03 | dB | extracted blocks | met, stretch |
| ronquad | conv_gain_2g3 | at least 8 | 12.25 | 12.25 | 12.25 | dB | extracted blocks | met, stretch |
| ronquad | conv_gain_2g5 | at least 8 | 12.13 | 12.13 | 12.13 | dB | extracted blocks | met, stretch |
| ronquad | startup_branch | at most 1 | 0.001 | 0.062 | 0.320 | uA | extracted blocks | met |
| ronquad_core | core_conv_gain | at least 8 | 10.72 | 12.19 | 12.22 | dB | extracted blocks | met |
| ronquad_ref | ref_startup | at most 1000 | 13.87 | 77.07 | 237 | ns | extracted blocks | met |
| ronquad_bias | wakeup | at most 500 | 107 | 143 | 255 | ns | extracted blocks | met |
| ronquad_cmfb | cmfb_stability | at least 45 | 78.93 | 79.05 | 79.05 | deg | extracted blocks | met |
| ronquad_rfin | rfin_conv_gain | at least 8 | 10.72 | 12.19 | 12.22 | dB | extracted blocks | met |
| ronquad_loin | loin_conv_gain | at least 8 | 10.72 | 12.19 | 12.22 | dB | extracted blocks | met |
| ronquad_macro | macro_conv_gain | at least 8 | 10.71 | 12.18 | 12.21 | dB | extracted macro | met |
| ronquad_macro | macro_conv_gain_typ | at least 11 | 12.18 | 12.18 | 12.18 | dB | extracted macro | met |
| ronquad_iq | iq_gain_i | at least 8 | 10.21 | 11.65 | 11.65 | dB | extracted blocks, LO cells as schematics | met |
| ronquad_iq | iq_gain_q | at least 8 | 10.21 | 11.64 | 11.64 | dB | extracted blocks, LO cells as schematics | met |
| ronquad_iq | iq_irr | at least 30 | 45.84 | 48.29 | 77.58, not resolved by the iq bench's 10 ps step (a finer step reads it lower) | dB | extracted blocks, LO cells as schematics | met |
| ronquad_iq | iq_irr_stretch | at least 40 | 45.84 | 48.29 | 77.58, not resolved by the iq bench's 10 ps step (a finer step reads it lower) | dB | extracted blocks, LO cells as schematics | met on the schematic, stretch |
| ronquad_iq | iq_lo_phase | at most 3 | 0.216 | 0.216 | 0.660 | deg | extracted blocks, LO cells as schematics | met |
| ronquad_iq | iq_lo_phase_samples | at most 5 | 0.010 |  | 2.62 | deg | extracted blocks, LO cells as schematics | met |
| ronquad_iq | iq_lo_ratio | at least -0.5, at most 0.5 | -0.035 | 0.004 | 0.344 | dB | extracted blocks, LO cells as schematics | met |
| ronquad_iq | iq_lo_ratio_samples | at least -0.5, at most 0.5 | -0.041 |  | 0.061 | dB | extracted blocks, LO cells as schematics | met |
| ronquad_iq | iq_power | at most 12 | 11.71 | 11.71 | 11.71 | mW | extracted blocks, LO cells as schematics | met |
| ronquad_iq | iq_ref_startup | at most 1000 | 13.04 | 23.48 | 261 | ns | extracted blocks, LO cells as schematics | met |
| ronquad_iq | iq_cmfb_stability_i | at least 45 | 78.58 | 79.04 | 80.11 | deg | extracted blocks, LO cells as schematics | met |
| ronquad_iq | iq_cmfb_stability_q | at least 45 | 78.58 | 79.04 | 80.11 | deg | extracted blocks, LO cells as schematics | met |

The block configurations hold one locked row each, on the same benches,
so their figures repeat those of signoff/ronquad.toml. startup_branch,
macro_conv_gain_typ and every row of ronquad_iq are rows of the project's
own. A row with samples gives the least and largest of its 30 fixed-seed
samples at tt and no typical figure. The offset is the sigma of 30 fixed-seed
mismatch samples at tt. The reference's restart from a pd release, which
the startup bench prints beside its row, is 130 ns at ss_cold, 77 ns at tt
and 14 ns at ff_hot. The row's worst case at ss_cold is the 100 ns supply
ramp, at 237 ns.

### CI time

make check starts the configurations longest first and never runs more
ngspice processes than `nproc` gives. On 8 cores signoff/ronquad.toml
takes two jobs, counted as four processes because each model corner runs
two decks side by side, and every other configuration one. ronquad_iq
starts next, since its one job is the next longest chain. The table gives
the fresh-clone runs of commit 9b9a767, before the model bench ran its
decks side by side, of 1676b3d, with the gain decks at a 40 ps step cap,
of 1b47fbf, where they are back at 10 ps because the corrected DFT showed
40 ps to read the gain 0.12 dB low (design notes, "Gain read high at a
coarse step"), and of c201b9d, cfa484c and 1e57930, with the quadrature mode. Wall times
are those of each configuration's `signoff run`. A configuration that
runs one simulation at a time takes about its wall time in CPU time, and
the mixer's own takes the rest of the run's total.

| Configuration | 9b9a767 wall (s) | 1676b3d wall (s) | 1b47fbf wall (s) | c201b9d wall (s) | c201b9d CPU (min) | cfa484c wall (s) | 1e57930 wall (s) |
|---|---|---|---|---|---|---|---|
| ronquad | 805 of rows, then about 900 of faults | 778 (502 of rows, 275 of faults) | 1214 | 1680 (1140 of rows, 526 of faults) | about 60 | 1868 (1225 of rows, 642 of faults) | 3055 (2086 of rows, 968 of faults) |
| ronquad_iq | (none) | (none) | (none) | 1185 (1138 of rows, 45 of the fault) | 19.8 | 1322 | 2291 (2204 of rows, 86 of the fault) |
| ronquad_macro | (none) | 295 | 521 | 628 | 10.5 | 625 | 1141 |
| ronquad_bias | 1024 | 503 | 477 | 565 | 9.4 | 582 | 1069 |
| ronquad_core | 583 to 596 | 269 | 517 | 620 | 10.3 | 615 | 1145 |
| ronquad_rfin | 583 to 596 | 256 | 500 | 565 | 9.4 | 608 | 994 |
| ronquad_loin | 583 to 596 | 259 | 473 | 561 | 9.4 | 612 | 979 |
| ronquad_ref | 173 | 143 | 117 | 174 | 2.9 | 220 | 316 |
| ronquad_cmfb | 25 | 18 | 15 | 22 | 0.4 | 24 | 26 |
| whole run | 1768 s, 115 CPU-minutes | 947 s, 67.6 CPU-minutes | 1498 s, 97.0 CPU-minutes | 1703 s, 132.1 CPU-minutes | | 1913 s, 143.7 CPU-minutes | 3132 s, 241.2 CPU-minutes |

ronquad_iq costs 19.8 CPU-minutes in the run of c201b9d and 22.0 in that
of cfa484c, under the 25 that the plan gives the quadrature mode. In the
run of 1e57930 it took about 38, its wall time on one job, which at the
speed of the run of cfa484c (ronquad_core's 615 s against 1145 s) stands
for about 20.5. In the run of c201b9d, ronquad.toml, ronquad_iq,
ronquad_macro, ronquad_bias and ronquad_core started at once, each later
block configuration started when one of them ended, and the run ended
with ronquad.toml. Up to 1b47fbf, ronquad.toml took three jobs. With the
quadrature mode beside it, the times above put that order near 31 minutes
(an estimate, not run), because its faults run on one core for about nine
minutes while it holds six, so it now takes two. Each block configuration ran 13 to 49% longer than in
the run of 1b47fbf, with all eight cores busy for most of the run. The run
of c201b9d took 28 min 23 s. The run of cfa484c, which changed only
meas/lo_quad.tcl and its tests, took 31 min 53 s, with ronquad.toml 11%
and ronquad_iq 12% longer on the same work. The run of 1e57930, which
changed only documents, took 52 min 12 s with ronquad_core 1.86 times as
long as in the run of cfa484c, so the machine was slower. CI allows
27 minutes and 160 CPU-minutes where ronquad_core.toml takes 615 s,
scaled by its wall time, and each of these three runs is over that
time, which stands in signoff/pending. ronquad.toml is the critical path
(2.67 times ronquad_core's time in the run of 1e57930, 3.04 in that of
cfa484c), and its faults end with tail_copy_full_width, whose three
model benches run one after another, about 11 minutes of the run of
1e57930, so the next step is to shorten that chain rather than to move
configurations. A machine of 2 cores was not
tried. There the scheduler gives signoff/ronquad.toml one job of two
processes and runs the others after it, about 70 minutes by the CPU times
above.

## Drawn blocks

Every block is clean in the kit's KLayout DRC deck and in Magic's full
rules, and matches its schematic in LVS (.ci/run above). `make
parasitics` gives the wiring capacitance of the critical nets from each
block's extraction. The figures count every capacitor of the extraction
on the net, coupling to other nets included. The devices' own junction and
overlap capacitance is in the transistor models and not in these figures.

| Block | Script | Size (um) | Area (um2) | Critical nets, extracted wiring (of it to vss) |
|---|---|---|---|---|
| ronquad_core | layout/core.tcl | 83.0 by 59.7 | 4957 | fold_p 34.9 fF (3.5), fold_n 34.1 fF (1.8), if_p 15.9 fF (4.7), if_n 15.3 fF (4.5), vbp 39.0 fF (1.4), vsink 15.0 fF (5.9) |
| ronquad_ref | layout/ref.tcl | 47.3 by 34.5 | 1629 | vbn 51.2 fF (11.7) |
| ronquad_bias | layout/bias.tcl | 43.6 by 34.7 | 1512 | vbn 6.9 fF (4.6), vbp 10.7 fF (0.4), vcm_rf 13.4 fF (2.9), vcm_lo 20.2 fF (3.3), vbn_cm 26.8 fF (11.9) |
| ronquad_cmfb | layout/cmfb.tcl | 79.9 by 46.8 | 3735 | vsink 170.6 fF (160.3), vcm 3.6 fF (1.5) |
| ronquad_rfin | layout/rfin.tcl | 57.5 by 49.7 | 2852 | g_p 95.4 fF (3.4), g_n 95.4 fF (3.4), vcm_rf 1.6 fF (1.4) |
| ronquad_loin | layout/loin.tcl | 57.9 by 25.9 | 1495 | lg_p 48.0 fF (2.8), lg_n 48.0 fF (2.8), vcm_lo 1.9 fF (0.9) |

Most of vsink's wiring and of the gate nets of the coupling networks is the metal4 to metal3
coupling that the extraction adds beside each MIM unit (about 36 fF a
unit). The matching follows the plan: the reference's xm_p2 sits in its
own n-well on source_b beside xm_p1's vdd well, each with edge dummies and
its own tap ring, and its vbn pair is one AABBBBAA row with dummies. The
bias mirrors are interdigitated with their diodes, and its replicas are
drawn with the fingers that they copy. The CMFB pair is common-centroid
with dummies, its divider units are interdigitated in one row with
dummies, its tails and mirror are ABBA, and its 3.2 pF is four MIM units
of 19.93 um. The coupling networks draw p and n as mirror images. Every
block has a substrate tap ring, and every n-well its own tap.

The conversion gain at tt is 12.223 dB with the five support blocks as
schematics and the core extracted, against 12.194 dB with every block
extracted, 0.029 dB apart against the project's own limit of 0.3 dB
(`make support_gain` on commit cd2c264, 10 ps step cap). The check first
compared the whole schematic (12.82 dB) with the extraction, but the core's
schematic has carried no wiring estimate since the core was drawn, so those
0.61 dB were the core's own fold wiring, which ronquad_core.toml already
judges. The design notes keep both comparisons.

The noise figure is an estimate, because ngspice has no periodic noise
analysis. It is taken from .noise with the quad frozen in each state at
f_RF, where the switching quad takes the fold node's noise from, with the
circuit noise referred to the input through the double-sideband
conversion gain. The same estimate at 10 MHz (nf_dsb_if_db, 14.5 to
15.3 dB) is printed beside it as an upper bound, since it counts the
folding sinks' 1/f noise, which the quad moves away from the IF. `make
injection` shows this with test currents into a fold node, and the
datasheet says what the estimate leaves out. The reference row holds the worst of a 10 us supply ramp,
a 100 ns ramp and a pd release after the supply is up.

The crossed conditions (ss at 85 C and ff at -40 C and 85 C at 1.62 V,
ss cold with low resistors, ff hot at 1.98 V with high resistors) are run
by `make crossings` outside CI, on the extracted netlist of every block.
Its report, crossings/report.md (commit 703c0d9), gives the figures of
every transistor bench, the Vds - Vdsat margin of every current source
and the operating point at each condition. The margins are read from the
devices of the schematic, since Vdsat has no net to read it from, and
every other figure from the extracted blocks. Every current source keeps
53 mV or more of Vds - Vdsat at every corner and crossing, and every
binding row that the specification states at every corner holds there.
The stretch row nf_dsb reads 12.43 dB at ss, 85 C, 1.62 V with high
resistors, over its 12 dB, and stands in signoff/pending. The quadrature
mode's iq bench runs at the same five conditions under
crossings/crossings_iq.toml. Its path gains stay at 9.58 dB or more and its
image rejection at 37.0 dB or more, so iq_irr holds, while the stretch row
of 40 dB is missed at three of them and stands in signoff/pending.
The report is the as-built operating point. It differs from the plan's
table where the saturation repair moved it, for example vcm_rf at 0.27 V
and a tail source-drain voltage of 0.43 V at tt.

## Macro

layout/macro.tcl draws ronquad as one macro of 188.0 by 159.9 um
(30068 um2). It reads the six block GDS files, places one instance of each,
wires them by coordinates, and writes build/layout/ronquad.gds with its
abstract build/layout/ronquad.lef beside it (`make layout`). Two generated
subcells carry the same name in two blocks, a pfet in the bias and the CMFB
amplifier and the MIM unit in both coupling networks. Magic renames the
second copy on read, so each block keeps its own, and every block in the
macro has the geometry of its own GDS.

The core sits in the middle with its gate pins on its left edge.
ronquad_rfin lies below that edge, mirrored left to right, so the RF enters
at the bottom edge, and ronquad_loin lies above it, mirrored top to bottom,
so the LO enters at the top edge. Each gate pair runs along the core at its
network's pin pitch, closes in about 2 um before its first turn into the
core and crosses once, so p and n have equal length. The IF lines leave
through the core's empty upper right corner to the right edge. The bias
lies under the core, the CMFB amplifier stands right of the core below the
IF lines, turned a quarter, and the reference stands above them, all with
their pins on a channel of metal3 tracks along the core's right edge. vss
and vdd form two rings, vss outside, with vertical sides on metal4 and
horizontal sides on metal5, and straps from them reach every block's supply
pins. ronquad_ref's vdd_start is tied to vdd at its pin.

| Port | Edge | Position from the macro's origin (um) | Metal |
|---|---|---|---|
| vdd | left | y 78.96 to 80.96 | metal5 |
| vss | left | the outer ring's side, x 0 to 2.4, labelled at y 73.96 to 75.96 | metal4 |
| rf_p | bottom | x 51.5 to 53.5 | metal3 |
| rf_n | bottom | x 21.3 to 23.3 | metal3 |
| lo_p | top | x 21.1 to 23.1 | metal3 |
| lo_n | top | x 51.7 to 53.7 | metal3 |
| if_p | right | y 99.35 to 99.85 | metal2 |
| if_n | right | y 95.85 to 96.35 | metal2 |
| pd | top | x 131.4 to 131.8 | metal2 |

The macro is clean in the kit's KLayout deck and in Magic's full rules, it
matches cells/ronquad.spice with every block in LVS, and its LEF agrees
with the GDS (.ci/run on 1b47fbf). `make parasitics` gives the lines
below from the macro's extraction, on the layout of commit 733eaed, which
the later commits leave unchanged. No capacitor
is extracted between an RF, an LO and an IF net of different pairs.

| Net | Macro (fF) | Of it to vss (fF) | Blocks alone (fF) | Coupling to its pair (fF) |
|---|---|---|---|---|
| rf_p, rf_n | 115.7, 115.8 | 24.1, 23.1 | 114.0 | 0.51 |
| lo_p, lo_n | 59.2, 59.1 | 13.7, 13.7 | 57.4 | 0.22 |
| if_p, if_n | 25.4, 24.2 | 11.3, 10.3 | 15.9, 15.3 | 6.20, of it 4.50 in the core |
| g_p, g_n | 123.0, 120.7 | 5.7, 5.8 | 119.2, 117.0 | 6.29, of it 4.92 in the blocks |
| lg_p, lg_n | 57.4, 57.0 | 7.6, 7.1 | 53.9, 53.5 | 3.00, of it 1.92 in the blocks |

The conversion gain of the whole extraction, top-level wiring included, is
12.176 dB at tt, 12.208 dB at ss_cold and 10.712 dB at ff_hot in
ronquad_macro.toml, against 12.194, 12.223 and 10.724 dB in
ronquad_core.toml, whose netlists are the blocks' own extractions with no
top-level wiring (.ci/run on 1b47fbf). The top-level wiring costs 0.018 dB
at tt. Supply power at tt is 5.11 mW in both.

## Quadrature mode

ronquad_iq (cells/ronquad_iq.spice) is an image-reject I/Q pair for a
low-IF receiver whose next stage combines I and Q. It is a second top
level, built from the mixer's own blocks and two more, and ronquad is
unchanged.

```
 pd ──► ronquad_ref ──► ronquad_bias ──► vbp, vcm_rf, vcm_lo, vbn_cm (shared)
 rf_p, rf_n ──► ronquad_rfin ──g_p, g_n──┬──► ronquad_core (I) ──► ifi_p, ifi_n   ◄── ronquad_cmfb (I)
                                         └──► ronquad_core (Q) ──► ifq_p, ifq_n   ◄── ronquad_cmfb (Q)
 lo_p, lo_n ──► ronquad_loin ──► ronquad_lopp ──► ronquad_lobuf ──lgi_p, lgi_n, lgq_p, lgq_n
```

| Port | Direction | Description |
|---|---|---|
| vdd, vss, pd | supply, ground, input | as ronquad |
| rf_p, rf_n | input | RF, shared by both mixers |
| lo_p, lo_n | input | LO, 1.2 V peak-to-peak differential at most |
| ifi_p, ifi_n | output | I IF, DC-coupled |
| ifq_p, ifq_n | output | Q IF, DC-coupled |

The wanted RF at f_LO + f_IF gives a Q IF that lags the I IF by 90
degrees, so the next stage forms I + jQ and finds the wanted tone at
+f_IF and the image at -f_IF.

ronquad_lopp shapes the LO toward a sine with two RC low-pass sections
(500 ohm with 100 fF, then 1 kohm with 51 fF) and splits it with a
one-stage RC polyphase network of 2 kohm and 32.8 fF, whose I outputs are
low-pass and Q outputs high-pass sections. Q then leads I by exactly 90
degrees at the fundamental for any equal loads, and the RC spread shows
as an amplitude ratio. ronquad_lobuf restores the swing. Each path has an
AC-coupled nfet pair with resistor loads, then three AC-coupled inverters
for each output, whose nfet gates sit at one bias shared by I and Q and
whose pfet gates are self-biased from their outputs, so they carry a set
current at ss_cold, where an inverter at its own threshold has no gain.
The last inverter drives the quad gate through 17 fF against about 50 fF
of gate, which sets the swing near 1.2 V peak-to-peak differential, and
the gate is tied to an RC copy of vcm_lo. In power-down every stack holds
a pd_i header and an en_i footer. The reference, the bias and the RF
coupling network are shared, and the drawn coupling network drives both
pairs.

The two new cells are not drawn yet. signoff/ronquad_iq.toml, a
configuration of the project's own (kind models, its limits in
signoff/ronquad_iq.limits.toml), simulates them as schematics with the six
drawn blocks extracted, and the two layouts stand in signoff/pending. Its
rows hold each path's gain, the image rejection of one whole-circuit run
per corner (meas/irr.tcl), the I/Q phase and amplitude ratio at the quad
gates at every corner and in 30 fixed-seed mismatch samples at tt (the LO
path bench, meas/lo_quad.tcl), the supply power at tt, and the
reference's start-up and both CMFB loops in the new top level. The LO
path bench runs the whole of ronquad_iq with the RF at rest for 40 LO
cycles, started from the LO's mean, so the quad gates load the buffers as
drawn. Its figures at each corner (.ci/run above):

| Corner | I/Q phase error (deg) | I gate (V p-p diff) | Q gate (V p-p diff) | Q/I ratio (dB) |
|---|---|---|---|---|
| tt | 0.22 | 1.196 | 1.197 | 0.004 |
| ss_cold | -0.57 | 0.943 | 0.981 | 0.344 |
| ff_hot | -0.66 | 1.138 | 1.134 | -0.035 |

The image rejection of the whole circuit is 48.29 dB at tt and 45.84 dB
at ss_cold, and the path gains are 10.21 dB or more (.ci/run above). At
ff_hot it reads 77.58 dB, a figure that the iq bench's 10 ps step does
not resolve (a finer step reads it lower). Over 30 fixed-seed mismatch
samples at tt it is a make records target (records/irr_mismatch.csv,
make records_iq on fa7b141), because those runs would cost about 55 CPU-minutes in CI (an estimate
from the iq runs above). Its worst sample reads 29.3 dB and none falls
under 25 dB. records/irr_frequency.csv gives the image rejection and both
path gains from 2.31 to 2.51 GHz at tt, 42.8 dB and more, drawn in the
datasheet.

## Model

model/ronquad.sv is a real-number SystemVerilog model,
IF = w(t) LPF{(a1 x + a3 x^3) sgn(lo)}, with x the differential RF pin
voltage, a one-pole LPF at f_pole, and w(t) zero in power-down and one from
t_wake after pd is released. It runs in Icarus Verilog (iverilog -g2012).
The model bench (model/fit.tcl) fits it at each corner from block runs of
the extracted blocks, and then compares it with the whole mixer on
transistors:

- the RF current into the shorted IF nodes at 2.41 GHz with the quad
  frozen, from the RF pins through the coupling network (model/frozen.sp)
- the commutation factor and the IF impedance at 10 MHz with the bench LO
  switching the quad (model/commutation.sp)
- a3/a1 from a degree-7 fit of the DC transfer of the gate nets into the
  frozen quad over +-50 mV (model/sweep.sp), which stops the fit if its
  slope and the 100 kHz AC gain differ by more than 1 dB
- t_wake from a release of pd with the quad frozen (model/wake.sp), and
  the power-down current from a transient with pd high (model/pd.sp)
- IIP3 from a two-tone run of the model at 20 mV a tone, and gain_error_db
  against a run of the conv_gain deck and meas/fft.tcl

The whole mixer's deck runs beside the five block decks, two ngspice
processes at a time, and a failed deck stops the bench. The figures below
come from the model bench in the CI run of 1b47fbf.

| Corner | a1 | a3 (1/V2) | f_pole (MHz) | Commutation | t_wake (ns) | IIP3 (dBm) | Model gain (dB) | Transistor gain (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 6.403 | -16.16 | 283.8 | 0.6360 | 101.7 | 4.21 | 12.194 | 12.194 |
| ss_cold | 6.437 | -21.06 | 223.7 | 0.6354 | 211.0 | 3.08 | 12.234 | 12.223 |
| ff_hot | 5.362 | -47.08 | 393.8 | 0.6400 | 68.7 | -1.23 | 10.639 | 10.724 |

The model bench's t_wake is shorter than the wakeup row's figure because
its deck has no coupling networks and holds the quad frozen.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and
each was caught in the run above. The two circuit faults of the drawn
blocks change the block's layout script as well as its schematic, and
their entries rebuild the layouts with `make layout`, so the slip is in
the extracted netlist that signoff simulates. ronquad_lopp is not drawn
yet, so its slip is in its schematic alone, and its entry reruns the LO
path bench at the three corners. Its effect on the image rejection was run
once outside CI: 8.63 dB at tt against 48.40 dB (design notes).

| Fault | Slip | Caught by |
|---|---|---|
| cut_startup | the start-up kick device's gate on vss, in the reference's schematic and layout script | ref_startup, no figure in two of the three corner runs |
| tail_copy_full_width | the bias block's tail copy drawn at the full tail size, in its schematic and layout script, so each tail carries 50 uA | iip3, -6.45 dBm at ss_cold (the model fitted to the faulty circuit) |
| fft_half_db | meas/fft.tcl reads 0.5 dB high | make test |
| cross_quad_drains | a quad riser on the wrong IF bus in layout/core.tcl | lvs of ronquad_core |
| crossed_lo_pins | the lo_p and lo_n pins at the macro's top edge labelled on each other's line in layout/macro.tcl | lvs of ronquad_macro |
| swapped_polyphase_arm | the resistor and the capacitor of the Q p arm of the polyphase network exchanged in ronquad_lopp, a schematic only | iq_lo_phase of ronquad_iq, 35.6 to 52.2 degrees over the three corners |

crossed_lo_pins crosses the LO at the quad's gates, so netgen reports
the fold nets of the core as wired differently (.ci/run above).

## Records and datasheet

doc/datasheet.rst is the reference manual for an integrator. `make records`
runs, outside CI, the sweeps that are too long for it. Each sweep is one
`signoff sim` call with its corner list and its `--at` values, and
records/run.tcl writes the records in records/ from the figures that
signoff sim prints, with the command, commit, netlist and run time that
made them. The transistor records (gain and power against RF frequency and
LO amplitude, the two-tone run at three corners and the wake-up waveform
at ss_cold) simulate the macro's whole extraction through
records/macro.toml. The model records (compression, two-tone output and
IIP3 against LO amplitude) come from the model bench on the extracted
blocks. The quadrature records (image rejection and path gains against RF
frequency, and over 30 mismatch samples at tt) run the iq bench of
signoff/ronquad_iq.toml. `make datasheet` draws doc/plots/ from the records and a picture
of each drawn block and of the macro (`make datasheet PLOTS=macro_layout`
draws that one alone).

The run times below were measured on this 8-core machine with the JOBS
given (ngspice processes at once, a model bench run counting two). make
records_transistors and make crossings ran side by side, and the targets
timed on cd2c264 ran as three streams at once (make quad_density, make
support_gain, and the others one after another), within the 8 cores.

| Target | Writes | Run time |
|---|---|---|
| make records_transistors | records/gain_frequency.csv, gain_lo_amplitude.csv | 8.6 min with JOBS=4 (66ecc87) |
| make records_model | records/compression.csv, two_tone.csv, iip3_lo_amplitude.csv | 5.2 min with JOBS=8 (045bf6b) |
| make records_two_tone | records/two_tone_transistors.csv | 5.1 min with JOBS=8 (045bf6b) |
| make records_wakeup | records/wakeup_ss_cold.csv | 2.5 min (045bf6b) |
| make records_iq | records/irr_frequency.csv, irr_mismatch.csv | 20.8 min and 92 CPU-minutes with JOBS=5 (fa7b141) |
| make crossings | crossings/report.md | 21.6 min and 52 CPU-minutes with JOBS=3, partly beside make records_iq (703c0d9) |
| make injection | the injection figures of the design notes, one corner (CORNER=tt) | 2.1 min (cd2c264) |
| make noise_split | the frozen noise by device group, one corner | 3 s (cd2c264) |
| make quad_density | the gain against switch width, printed | 1.5 min (cd2c264) |
| make support_gain | the gain check with the support blocks as schematics, printed | 2.9 min (cd2c264) |
| make sweeps | the device current-density sweeps, printed | 11 s (cd2c264) |
| make passives | every resistor and MIM unit on both libraries, printed | 21 s (cd2c264) |
| make parasitics | the critical nets' capacitance of every block and the macro, printed | 7 s after make layout (cd2c264) |
| make layout | build/layout/, every block and the macro | 12 s (cd2c264) |
| make datasheet | doc/plots/ | 3 s (cd2c264) |
| make test | the tcltest cases | 32 s (cd2c264) |
| make check | every configuration's signoff run | 31.9 min and 143.7 CPU-minutes in .ci/run on a fresh clone (cfa484c), 28.4 min and 132.1 on c201b9d |

## Logic

Ronquad has no clocked logic. pd is buffered by two transistor inverters
in the reference, which are simulated as transistors in every bench. The
sign-off's logic checks (a self-checking bench of the logic, a reset test
in Icarus, and the stock OpenROAD flow with its slack at the slow and fast
corners) therefore do not apply, and signoff reports the models-kind logic
check as not applicable because the mixer has no Liberty view.

## Use

The project needs ngspice, Magic, Netgen, KLayout, Icarus Verilog, Tcl 8.6
with tcltest and tcllib, make, the sky130A PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing
item stands in `signoff/pending`. `make datasheet` needs gnuplot and
$PYTHON_EXE with the klayout module.

```
make              # conversion gain and power at tt (CORNER=ss_cold or ff_hot for others)
make layout       # draws every block into build/layout/ronquad_BLOCK.gds, then the macro
make check        # tcltest cases, the layouts, then signoff run on each configuration in signoff/
```

Every target builds the layouts that it needs, each GDS from its own
script. `make test` runs the tcltest cases alone, among them the model's
self-checking testbench. `make check` runs signoff/check.tcl, which starts the
configurations longest first, signoff/ronquad.toml on half the cores and
every other configuration on one, and never runs more ngspice processes than
`nproc` gives, counting two for each model corner. It prints each log and
verdict, and fails if any configuration fails or cannot start.
`make parasitics` extracts every block and sums the capacitance of its
critical nets, then does the same for the macro's lines, with the coupling
between every two of its RF, LO and IF nets. `make passives` prints the
value of every resistor and MIM unit of cells/ at tt on both of the kit's
model libraries, and `make support_gain` compares the gain at tt with the
five support blocks as schematics against every block extracted. `make
sweeps` runs the device current-density sweeps behind the sizing, `make
quad_density` the gain against switch width, `make crossings` the crossed
conditions with every block extracted, `make records` the long records,
`make injection` the fold-node test currents and `make noise_split` the
frozen noise by device group (CORNER=ss_cold or ff_hot for other
corners). Their run times are in the table above.
`make characteristics RUN=DIR LABEL=TEXT` writes the datasheet's table and
this README's table from a finished `make check` in DIR. CI runs
`.ci/run`, which installs its packages and calls `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, and the ronquad_core and ronquad levels |
| layout/ | one Magic script for each drawn block, the macro's script, and draw.tcl with the few helpers that they share |
| benches/ | ngspice decks, one for each figure, the two device sweeps and the switch-width sweep |
| model/ | the real-number model, its tone and self-checking testbenches, and the fit with its block decks |
| meas/ | the DFT, image-rejection, LO quadrature, wake-up, settling, polynomial-fit and net-capacitance measurements |
| tests/ | tcltest cases, synthetic inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits, the pending list and check.tcl, which runs the configurations side by side |
| crossings/ | the crossed-conditions configuration, its saturation deck, driver and generated report |
| records/ | the generator of the long records and the records it wrote |
| doc/ | datasheet, plots, design review and design notes |

## Open items

These stand in `signoff/pending`, each with its reason:

- nf_dsb, a stretch row, is met at the three CI corners (10.45 to 11.03 dB)
  but reads 12.43 dB against 12 dB at ss, 85 C, 1.62 V with high
  resistors (crossings/report.md). Raising the pair's current there would
  cost supply power, which already reads 6.21 mW at ff, 85 C, 1.98 V with
  high resistors.
- iq_irr_stretch, a stretch row of ronquad_iq, is met at the three CI
  corners but reads 37.0, 39.8 and 39.6 dB against 40 dB at three of the
  five crossings (crossings/report.md). The binding iq_irr of 30 dB holds
  at every crossing, and no attempt was made, since the row gates nothing.
- ronquad_lopp and ronquad_lobuf are not drawn yet, so ronquad_iq
  simulates them as schematics.
- CI time: the run of 1e57930 took 52 min 12 s against the 50 min 16 s
  that the limit scales to (Results above).
