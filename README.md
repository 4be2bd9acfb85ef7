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

Every figure below comes from the `signoff run` of each configuration as
`.ci/run` ran it on a fresh clone on 2026-12-23. Every bench simulates the
core's extracted netlist (capacitance only) with the reference, bias,
coupling networks and CMFB as schematics with junction areas and estimated
wire loads. signoff calls such a row "met on the schematic", because not
every block of the bench is drawn. The model rows have no model yet.
Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors
and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and
capacitors).

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Conversion gain, typical | at least 11 dB | 12.16 dB | tt | extracted core | met |
| Conversion gain, every corner | at least 8 dB | 11.13 dB | ff_hot (12.16 at most) | extracted core | met |
| Conversion gain, core drawn and extracted (signoff/ronquad_core.toml) | at least 8 dB | 11.13 dB | ff_hot (12.16 at most) | extracted core | met, open on signoff/pending because the other blocks are not drawn |
| Wake-up to 1 dB of final IF | at most 500 ns | 249 ns | ss_cold (101 at least) | extracted core | met |
| Power-down supply current | at most 1 uA | 0.201 uA | ff_hot | extracted core | met |
| Supply power | at most 6 mW | 4.99 mW | tt | extracted core | met |
| IF offset sigma, mean of the frozen LO states | at most 10 mV | 3.65 mV | tt, 30 samples | extracted core | met |
| IIP3 into 100 ohm | at least -5 dBm | none | | model | not built |
| Model against transistors, gain | within 1 dB | none | | model | not built |
| CMFB loop phase margin | at least 45 deg | 78.3 deg | ss_cold | extracted core | met |
| Reference start-up and restart | at most 1000 ns | 218 ns | ss_cold (27 at least) | extracted core | met |
| Start-up branch current after start (project row) | at most 1 uA | 0.317 uA | ff_hot | extracted core | met |
| DSB noise figure, stretch | at most 12 dB | 15.1 dB | ff_hot (14.7 at least) | extracted core, estimate from .noise | unmet |
| Conversion gain at 2.3 GHz, stretch | at least 8 dB | 12.22 dB | tt | extracted core | met |
| Conversion gain at 2.5 GHz, stretch | at least 8 dB | 12.10 dB | tt | extracted core | met |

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
every bench figure and the Vds - Vdsat margin of every current source
there. Every current source stays saturated at every corner and crossing,
and every binding row that the specification states at every corner holds.

## Use

The project needs ngspice, Magic, Netgen, KLayout, Tcl 8.6 with tcltest,
make, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's
sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`.

```
make              # conversion gain and power at tt (CORNER=ss_cold or ff_hot for others)
make layout       # draws the core into build/layout/ronquad_core.gds
make check        # tcltest cases, the layout, then signoff run on each configuration in signoff/
```

`make test` runs the measurement scripts' tcltest cases alone.
`make parasitics` extracts the core and sums the capacitance of its
critical nets. `make sweeps` runs the device current-density sweeps behind
the sizing, `make quad_density` the gain against switch width, and
`make crossings` the crossed conditions (about 20 minutes on three cores).
CI runs `.ci/run`, which installs its packages and calls `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, and the ronquad_core and ronquad levels |
| layout/ | core.tcl, the Magic script that draws ronquad_core |
| benches/ | ngspice decks, one for each figure, the two device sweeps and the switch-width sweep |
| meas/ | fft.tcl and wake.tcl, the DFT measurements behind conv_gain and wakeup, and net_caps.tcl |
| tests/ | tcltest cases, synthetic inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the two configurations, the locked limits and the pending list |
| crossings/ | the crossed-conditions configuration, its saturation deck, driver and generated report |
| doc/ | design review and design notes |

## Not built yet

The real-number model with its fit and bench (rows iip3 and model_gain) and
the planted circuit fault that moves a model figure are not built yet. The
reference, bias, coupling networks and CMFB are not drawn, so signoff holds
the drawn core's own row open. Each stands in `signoff/pending` with its
reason.
