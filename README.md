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

RESULTS_TABLE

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
