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

ronquad_core holds ronquad_gm, ronquad_quad and ronquad_load, and is drawn
in Magic from the kit's device generators (layout/core.tcl). ronquad holds
the core with the reference, the bias, both coupling networks and the
common-mode feedback amplifier, which are schematics.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | ground | substrate and ground |
| rf_p, rf_n | input | RF, AC-coupled inside the IP |
| lo_p, lo_n | input | LO, AC-coupled inside the IP, 1.2 V peak-to-peak differential at most |
| if_p, if_n | output | IF, DC-coupled, common mode held at 0.6 vdd by the CMFB loop |
| pd | input | power-down, CMOS level, high turns every branch off |

## Results

Every figure below comes from the `signoff run` of each configuration in
`.ci/run` on a fresh clone of commit e1db29e on 2026-12-23 (18 min 46 s on
8 cores). `signoff run signoff/ronquad.toml` ended in SIGNOFF PASS, and
`signoff run signoff/ronquad_core.toml` in SIGNOFF OPEN, for the reason
given under Open items. Every transistor bench simulates the core's
extracted netlist (capacitance only) with the reference, bias, coupling
networks and CMFB as schematics with junction areas and estimated wire
loads. signoff calls such a row "met on the schematic", because not every
block of the bench is drawn. The model rows come from the real-number model
fitted at each corner. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low
resistors and capacitors). Typ is the tt figure. The table is written by
`make characteristics` (doc/characteristics.tcl) from that run, and the
datasheet's electrical characteristics come from the same run.

| Row | Limit | Min | Typ | Max | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| conv_gain_typ | at least 11 | 12.16 | 12.16 | 12.16 | dB | extracted core | met |
| conv_gain | at least 8 | 11.13 | 12.16 | 12.16 | dB | extracted core | met |
| wakeup | at most 500 | 101 | 115 | 249 | ns | extracted core | met |
| pd_current | at most 1 | 0.201 |  | 0.201 | uA | extracted core | met |
| power | at most 6 | 4.99 | 4.99 | 4.99 | mW | extracted core | met |
| offset | at most 10 | 3.65 | 3.65 | 3.65 | mV | extracted core | met |
| iip3 | at least -5 | 0.420 | 4.60 | 4.60 | dBm | model | met |
| model_gain | at most 1 | 0.008 | 0.008 | 0.042 | dB | model against extracted core | met |
| cmfb_stability | at least 45 | 78.35 | 78.38 | 78.43 | deg | extracted core | met |
| ref_startup | at most 1000 | 27.33 | 86.96 | 218 | ns | extracted core | met |
| nf_dsb | at most 12 | 14.67 | 14.68 | 15.07 | dB | extracted core | missed, stretch |
| conv_gain_2g3 | at least 8 | 12.22 | 12.22 | 12.22 | dB | extracted core | met, stretch |
| conv_gain_2g5 | at least 8 | 12.10 | 12.10 | 12.10 | dB | extracted core | met, stretch |
| startup_branch | at most 1 | 0.001 | 0.064 | 0.317 | uA | extracted core | met |
| core_conv_gain | at least 8 | 11.13 | 12.16 | 12.16 | dB | extracted core | met, held open by signoff (see Open items) |

core_conv_gain is the drawn core's own row in signoff/ronquad_core.toml,
and startup_branch is a row of the project's own. The offset is the sigma
of 30 fixed-seed mismatch samples at tt.

The drawn core is clean in the kit's KLayout DRC deck and in Magic's full
rules, matches its schematic in LVS, and the planted crossed-drain fault
fails LVS. Its area is 4957 um2 (83.0 by 59.7 um). `make parasitics` gives
the extracted wiring capacitance of its critical nets, which the schematic
left out or estimated:

| Net | Extracted | Of it to vss | Schematic estimate |
|---|---|---|---|
| fold_p, fold_n | 34.9 fF, 34.1 fF | 3.5 fF, 1.8 fF | 8 fF |
| if_p, if_n | 15.9 fF, 15.3 fF | 4.7 fF, 4.5 fF | 20 fF |
| lg_p, lg_n | 5.9 fF, 5.5 fF | 2.6 fF, 2.2 fF | none inside the core |

The figures count every capacitor of the extraction on the net, coupling to
other nets included. The devices' own junction and overlap capacitance is
in the transistor models and not in these figures. The typical gain was
12.65 dB on the schematic with the wire estimates (signoff sim conv_gain
at tt before the layout was listed) and is 12.16 dB with the core
extracted.

The noise figure is an estimate, because ngspice has no periodic noise
analysis. It is taken from .noise with the quad frozen in each state, with
the circuit noise referred to the input through the double-sideband
conversion gain. The reference row holds the worst of a 10 us supply ramp,
a 100 ns ramp and a pd release after the supply is up.

The crossed conditions (ss at 85 C and ff at -40 C and 85 C at 1.62 V,
ss cold with low resistors, ff hot at 1.98 V with high resistors) are run
by `make crossings` outside CI. Its report, crossings/report.md, gives
the figures of every transistor bench and the Vds - Vdsat margin of every current source
there. Every current source stays saturated at every corner and crossing,
and every binding row that the specification states at every corner holds.
The report was made before the model bench existed, so it holds no model
figures.

## Model

model/ronquad.sv is a real-number SystemVerilog model,
IF = w(t) LPF{(a1 x + a3 x^3) sgn(lo)}, with x the differential RF pin
voltage, a one-pole LPF at f_pole, and w(t) zero in power-down and one from
t_wake after pd is released. It runs in Icarus Verilog (iverilog -g2012).
The model bench (model/fit.tcl) fits it at each corner from block runs of
the extracted core with the reference, bias and CMFB, and then compares it
with the whole mixer on transistors:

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

| Corner | a1 | a3 (1/V2) | f_pole (MHz) | Commutation | t_wake (ns) | IIP3 (dBm) | Model gain (dB) | Transistor gain (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 6.384 | -14.71 | 282.8 | 0.6365 | 96.4 | 4.60 | 12.168 | 12.160 |
| ss_cold | 6.206 | -21.76 | 223.5 | 0.6360 | 195.7 | 2.78 | 11.916 | 11.899 |
| ff_hot | 5.644 | -33.97 | 386.3 | 0.6386 | 64.8 | 0.42 | 11.091 | 11.133 |

The model bench's t_wake is shorter than the wakeup row's figure because
its deck has no coupling networks and holds the quad frozen.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and
each was caught in the run above.

| Fault | Slip | Caught by |
|---|---|---|
| cut_startup | the start-up kick device's gate on vss | ref_startup, no figure in two of the three corner runs |
| tail_copy_full_width | the bias block's tail copy drawn at the full tail size, so each tail carries 50 uA | iip3, -6.52 dBm at ss_cold (the model fitted to the faulty circuit) |
| fft_half_db | meas/fft.tcl reads 0.5 dB high | make test |
| cross_quad_drains | a quad riser on the wrong IF bus in layout/core.tcl | lvs |

## Records and datasheet

doc/datasheet.rst is the reference manual for an integrator. `make records`
runs, outside CI, the sweeps that are too long for it and writes the
records in records/ with the command, commit and netlist that made them:
conversion gain and power against RF frequency and LO amplitude on
transistors, compression, two-tone output and IIP3 against LO amplitude
from the model, and the wake-up waveform at ss_cold. `make datasheet`
draws doc/plots/ from the records and the drawn core.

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
make layout       # draws the core into build/layout/ronquad_core.gds
make check        # tcltest cases, the layout, then signoff run on each configuration in signoff/
```

`make test` runs the tcltest cases alone, among them the model's
self-checking testbench. `make parasitics` extracts the core and sums the
capacitance of its critical nets. `make sweeps` runs the device
current-density sweeps behind the sizing, `make quad_density` the gain
against switch width, `make crossings` the crossed conditions (about 20
minutes on three cores), and `make records` the long records (about 25
minutes on three cores). `make characteristics RUN=DIR LABEL=TEXT` writes
the datasheet's table and this README's table from a finished `make check`
in DIR. CI runs `.ci/run`, which installs its packages and calls
`make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, and the ronquad_core and ronquad levels |
| layout/ | core.tcl, the Magic script that draws ronquad_core |
| benches/ | ngspice decks, one for each figure, the two device sweeps and the switch-width sweep |
| model/ | the real-number model, its tone and self-checking testbenches, and the fit with its block decks |
| meas/ | the DFT, wake-up, settling, polynomial-fit and net-capacitance measurements |
| tests/ | tcltest cases, synthetic inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the two configurations, the locked limits and the pending list |
| crossings/ | the crossed-conditions configuration, its saturation deck, driver and generated report |
| records/ | the generator of the long records and the records it wrote |
| doc/ | datasheet, plots, design review and design notes |

## Open items

These stand in `signoff/pending`, each with its reason:

- core_conv_gain keeps `signoff/ronquad_core.toml` at SIGNOFF OPEN.
  signoff counts a row as extracted only when every block of its bench is
  drawn, and the specification draws the core alone, so it reports the
  row as met on the schematic. Its own item core_conv_gain/schematic
  simulates the extracted core with the other blocks as schematics and is
  met at every corner (11.13 dB at ff_hot, 12.16 dB at tt). Drawing the
  other blocks is work beyond the specification.
- nf_dsb, a stretch row, is printed and unmet at 14.67 to 15.07 dB against
  12 dB, because the folding sinks' noise is above the pair's.
- The operating-point table of the plan does not match the design.
