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
common-mode feedback amplifier.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | ground | substrate and ground |
| rf_p, rf_n | input | RF, AC-coupled inside the IP |
| lo_p, lo_n | input | LO, AC-coupled inside the IP, 1.2 V peak-to-peak differential at most |
| if_p, if_n | output | IF, DC-coupled, common mode held at 0.6 vdd by the CMFB loop |
| pd | input | power-down, CMOS level, high turns every branch off |

## Results

Every figure below comes from `signoff run signoff/ronquad.toml` as
`.ci/run` ran it on 2026-12-23, on the schematic with estimated wire loads
and junction areas. Nothing is extracted from a layout yet, and the model
rows have no model yet. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low
resistors and capacitors).

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Conversion gain, typical | at least 11 dB | 11.73 dB | tt | schematic | met |
| Conversion gain, every corner | at least 8 dB | 10.74 dB | ff_hot (11.73 at most) | schematic | met |
| Wake-up to 1 dB of final IF | at most 500 ns | 211 ns | ss_cold (102 at least) | schematic | met |
| Power-down supply current | at most 1 uA | 0.202 uA | ff_hot | schematic | met |
| Supply power | at most 6 mW | 4.73 mW | tt | schematic | met |
| IF offset sigma, mean of the frozen LO states | at most 10 mV | 3.45 mV | tt, 30 samples | schematic | met |
| IIP3 into 100 ohm | at least -5 dBm | none | | model | not built |
| Model against transistors, gain | within 1 dB | none | | model | not built |
| CMFB loop phase margin | at least 45 deg | 77.1 deg | ff_hot | schematic | met |
| Reference start-up and restart | at most 1000 ns | 48.8 ns | ss_cold | schematic | met |
| Start-up branch current after start (project row) | at most 1 uA | 0.199 uA | ff_hot | schematic | met |
| DSB noise figure, stretch | at most 12 dB | 15.5 dB | ss_cold (15.1 at tt) | schematic, estimate from .noise | unmet |
| Conversion gain at 2.3 GHz, stretch | at least 8 dB | 11.76 dB | tt | schematic | met |
| Conversion gain at 2.5 GHz, stretch | at least 8 dB | 11.69 dB | tt | schematic | met |

The noise figure is an estimate, because ngspice has no periodic noise
analysis. It is taken from .noise with the quad frozen in each state, with
the circuit noise referred to the input through the double-sideband
conversion gain. The reference row holds the worst of a 10 us supply ramp,
a 100 ns ramp and a pd release after the supply is up.

## Use

The project needs ngspice, Tcl 8.6 with tcltest, make, the sky130A PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means
that every failing item stands in `signoff/pending`.

```
make            # conversion gain and power at tt (CORNER=ss_cold or ff_hot for others)
make check      # tcltest cases, then signoff run on each configuration in signoff/
```

`make test` runs the measurement scripts' tcltest cases alone, and
`make sweeps` runs the device current-density sweeps behind the sizing.
CI runs `.ci/run`, which installs its packages and calls `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit for each block, and the ronquad_core and ronquad levels |
| benches/ | ngspice decks, one for each figure, and the two device sweeps |
| meas/ | fft.tcl and wake.tcl, the DFT measurements behind conv_gain and wakeup |
| tests/ | tcltest cases, synthetic waveforms in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design notes |

## Not built yet

The real-number model with its fit and bench (rows iip3 and model_gain),
the drawn and extracted core with its own configuration, the crossed
conditions run outside CI, and the planted model and layout faults are not
built yet. Each stands in `signoff/pending` with its reason.
