# Ronquad at the crossed conditions

This file is generated. `make crossings` (crossings/run.tcl) wrote it on 2026-12-23 07:59 UTC from commit 25257b8, with uncommitted changes to tracked files.

The crossed conditions are the combinations of process, supply, temperature and resistor corner that the specification allows and that the CI corners of signoff/ronquad.toml do not cover. Every bench of signoff/ronquad.toml was run once at each of them with `signoff sim -j 1 crossings/crossings.toml`, conv_gain at the default LO of 2.4 GHz alone and offset with 30 fixed-seed samples. crossings/saturation.sp was run at all eight conditions. Logs are in build/crossings/logs/.

## Conditions

| Condition | Process | vdd (V) | Temperature (C) | Resistors and capacitors | Reference design current (uA) | Run |
|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | table of benches/startup.sp | saturation |
| ss_cold | ss | 1.62 | -40 | high | table of benches/startup.sp | saturation |
| ff_hot | ff | 1.98 | 85 | low | table of benches/startup.sp | saturation |
| ss_hot_low | ss | 1.62 | 85 | high | 19.4 | every bench and saturation |
| ff_cold_low | ff | 1.62 | -40 | low | 16.7 | every bench and saturation |
| ff_hot_low | ff | 1.62 | 85 | low | 28.1 | every bench and saturation |
| ss_cold_lowres | ss | 1.62 | -40 | low | 18.7 | every bench and saturation |
| ff_hot_highres | ff | 1.98 | 85 | high | 24.5 | every bench and saturation |

benches/startup.sp and crossings/saturation.sp give no figure unless the reference current lies within 0.5 and 1.5 times its design current. At the CI corners the decks take it from their own table, and at a crossing from the parameter iref_design_ua of crossings/crossings.toml.

## Bench figures

| Row | ss_hot_low | ff_cold_low | ff_hot_low | ss_cold_lowres | ff_hot_highres |
|---|---|---|---|---|---|
| conv_gain | 11.51 met | 10.78 met | 10.26 met | 11.31 met | 12.38 met |
| conv_gain_typ | 11.51 met | 10.78 missed | 10.26 missed | 11.31 met | 12.38 met |
| power | 3.901 met | 3.771 met | 5.444 met | 4.058 met | 6.143 missed |
| wakeup | 163.9 met | 148.9 met | 113 met | 166.9 met | 112 met |
| pd_current | 0.002206 met | 0.0001357 met | 0.1033 met | 8.93e-05 met | 0.2006 met |
| offset | 3.248 met | 3.703 met | 4.244 met | 2.928 met | 5.03 met |
| cmfb_stability | 78.09 met | 78.22 met | 77.6 met | 77.64 met | 78.21 met |
| ref_startup | 49.1 met | 113 met | 50.28 met | 137 met | 55.13 met |
| startup_branch | 0.01849 met | 0.0007223 met | 0.02901 met | 0.0004556 met | 0.3699 met |
| nf_dsb | 15.53 missed | 14.57 missed | 15.48 missed | 14.19 missed | 15.2 missed |

Each cell is the figure and the verdict that signoff sim printed for the row at that condition, against the limits of signoff/ronquad.toml and the locked limits that it includes. signoff sim judges every row at every condition it is given, so the rows that the limits state at one corner (conv_gain_typ and power at tt, pd_current at ff_hot) are judged here too and are reported for information. The offset row is the sigma of 30 fixed-seed samples. The noise row is a stretch row. A cell reads failed where no verdict was printed, and the run is listed under Findings.

## Saturation margins and node voltages

| Device or node | tt | ss_cold | ff_hot | ss_hot_low | ff_cold_low | ff_hot_low | ss_cold_lowres | ff_hot_highres |
|---|---|---|---|---|---|---|---|---|
| xcore.xgm.xtail_p, Vds - Vdsat (V) | 0.136 | 0.068 | 0.212 | 0.120 | 0.054 | 0.103 | 0.051 | 0.245 |
| xcore.xgm.xtail_n, Vds - Vdsat (V) | 0.136 | 0.068 | 0.212 | 0.120 | 0.054 | 0.103 | 0.051 | 0.245 |
| xcore.xgm.xsink_p, Vds - Vdsat (V) | 0.303 | 0.211 | 0.418 | 0.289 | 0.209 | 0.306 | 0.215 | 0.433 |
| xcore.xgm.xsink_n, Vds - Vdsat (V) | 0.303 | 0.211 | 0.418 | 0.289 | 0.209 | 0.306 | 0.215 | 0.433 |
| xbias.xm_sink_bp, Vds - Vdsat (V) | 0.376 | 0.221 | 0.483 | 0.238 | 0.214 | 0.199 | 0.153 | 0.588 |
| xbias.xm_sink_rf, Vds - Vdsat (V) | 0.179 | 0.129 | 0.161 | 0.017 | 0.203 | 0.025 | 0.046 | 0.277 |
| xbias.xm_sink_gp, Vds - Vdsat (V) | 0.551 | 0.348 | 0.713 | 0.423 | 0.352 | 0.405 | 0.295 | 0.788 |
| xbias.xm_cm_feed, Vds - Vdsat (V) | 0.960 | 0.809 | 1.086 | 0.785 | 0.814 | 0.769 | 0.764 | 1.146 |
| xbias.xm_lo_feed, Vds - Vdsat (V) | 0.324 | 0.373 | 0.212 | 0.108 | 0.410 | 0.086 | 0.281 | 0.313 |
| xbias.xm_tail_copy, Vds - Vdsat (V) | 0.142 | 0.071 | 0.228 | 0.129 | 0.064 | 0.129 | 0.058 | 0.251 |
| xcmfb.xt1, Vds - Vdsat (V) | 0.147 | 0.095 | 0.174 | 0.056 | 0.103 | 0.046 | 0.063 | 0.219 |
| xcmfb.xt2, Vds - Vdsat (V) | 0.131 | 0.080 | 0.156 | 0.039 | 0.086 | 0.025 | 0.046 | 0.209 |
| xcmfb.xm4, Vds - Vdsat (V) | 0.529 | 0.474 | 0.534 | 0.344 | 0.466 | 0.297 | 0.391 | 0.655 |
| Tail source-drain voltage, p side (V) | 0.396 | 0.248 | 0.563 | 0.395 | 0.255 | 0.417 | 0.269 | 0.543 |
| Tail source-drain voltage, n side (V) | 0.396 | 0.248 | 0.563 | 0.395 | 0.255 | 0.417 | 0.269 | 0.543 |
| Fold node fold_p (V) | 0.651 | 0.453 | 0.889 | 0.671 | 0.462 | 0.714 | 0.487 | 0.859 |
| Fold node fold_n (V) | 0.651 | 0.453 | 0.889 | 0.671 | 0.462 | 0.714 | 0.487 | 0.859 |
| vcm_rf (V) | 0.319 | 0.219 | 0.361 | 0.176 | 0.303 | 0.207 | 0.153 | 0.448 |
| vdd - vcm_lo (V) | 0.469 | 0.474 | 0.407 | 0.264 | 0.522 | 0.263 | 0.405 | 0.478 |
| IF common mode (V) | 1.105 | 0.997 | 1.214 | 1.001 | 1.001 | 1.008 | 1.002 | 1.201 |
| Reference current, xref.xm_n2 (uA) | 21.30 | 12.27 | 35.18 | 19.44 | 16.70 | 28.06 | 18.70 | 24.55 |

Margins are |Vds| - |Vdsat| from the operating point of the reference, bias, core and CMFB with the LO frozen in one state, as benches/offset.sp builds them. A collapsed operating point (reference current outside 0.5 to 1.5 times its design value, or IF common mode outside 0.4 to 0.8 vdd) gives no figure.

## Findings

Rows missed at a crossing:

- nf_dsb at ss_hot_low: 15.53 dB (at most 12), a stretch row
- nf_dsb at ff_cold_low: 14.57 dB (at most 12), a stretch row
- nf_dsb at ff_hot_low: 15.48 dB (at most 12), a stretch row
- nf_dsb at ss_cold_lowres: 14.19 dB (at most 12), a stretch row
- nf_dsb at ff_hot_highres: 15.2 dB (at most 12), a stretch row

Rows that the limits state at one corner alone, outside their limit at a crossing, for information:

- conv_gain_typ at ff_cold_low: 10.78 dB (at least 11), a row stated at tt
- conv_gain_typ at ff_hot_low: 10.26 dB (at least 11), a row stated at tt
- power at ff_hot_highres: 6.143 mW (at most 6), a row stated at tt

Current sources with a negative margin:

None.

Runs that failed or gave no figure:

None.

## Sources

Every figure above is simulated. crossings/saturation.sp always runs with --schematic, since its device probes need the schematic's instance names. The bench runs use whatever netlist signoff sim chooses for the configuration. 35 runs simulated the core's extracted netlist, with the reference, bias, coupling networks and CMFB as schematics. 8 runs simulated the core's schematic as well: saturation.tt, saturation.ss_cold, saturation.ff_hot, saturation.ss_hot_low, saturation.ff_cold_low, saturation.ff_hot_low, saturation.ss_cold_lowres, saturation.ff_hot_highres.
