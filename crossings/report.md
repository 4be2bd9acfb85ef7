# Ronquad at the crossed conditions

This file is generated. `make crossings` (crossings/run.tcl) wrote it on 2026-12-23 06:44 UTC from commit acbed86, with uncommitted changes to tracked files.

The crossed conditions are the combinations of process, supply, temperature and resistor corner that the specification allows and that the CI corners of signoff/ronquad.toml do not cover. Every bench of signoff/ronquad.toml was run once at each of them with `signoff sim -j 1 crossings/crossings.toml`, conv_gain at the default LO of 2.4 GHz alone and offset as one nominal sample. crossings/saturation.sp was run at all eight conditions. Logs are in build/crossings/logs/.

## Conditions

| Condition | Process | vdd (V) | Temperature (C) | Resistors and capacitors | Reference design current (uA) | Run |
|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | table of benches/startup.sp | saturation |
| ss_cold | ss | 1.62 | -40 | high | table of benches/startup.sp | saturation |
| ff_hot | ff | 1.98 | 85 | low | table of benches/startup.sp | saturation |
| ss_hot_low | ss | 1.62 | 85 | high | 18.8 | every bench and saturation |
| ff_cold_low | ff | 1.62 | -40 | low | 15.7 | every bench and saturation |
| ff_hot_low | ff | 1.62 | 85 | low | 26.5 | every bench and saturation |
| ss_cold_lowres | ss | 1.62 | -40 | low | 18.1 | every bench and saturation |
| ff_hot_highres | ff | 1.98 | 85 | high | 23.5 | every bench and saturation |

benches/startup.sp and crossings/saturation.sp give no figure unless the reference current lies within 0.5 and 1.5 times its design current. At the CI corners the decks take it from their own table, and at a crossing from the parameter iref_design_ua of crossings/crossings.toml.

## Bench figures

| Row | Figure | Limit | ss_hot_low | ff_cold_low | ff_hot_low | ss_cold_lowres | ff_hot_highres |
|---|---|---|---|---|---|---|---|
| Conversion gain, every corner (conv_gain) | conv_gain.gain_db | at least 8 dB | 12.14 met | 10.94 met | 10.77 met | 11.64 met | 12.88 met |
| Conversion gain, typical, stated at tt (conv_gain_typ) | conv_gain.gain_db | at least 11 dB | 12.14 met | 10.94 missed | 10.77 missed | 11.64 met | 12.88 met |
| Supply power, converting, stated at tt (power) | conv_gain.power_mw | at most 6 mW | 3.805 met | 3.625 met | 5.184 met | 3.982 met | 5.904 met |
| Wake-up from power-down release to IF within 1 dB of final (wakeup) | wakeup.wake_ns | at most 500 ns | 159.9 met | 148.9 met | 111 met | 159.9 met | 109 met |
| Power-down supply current, stated at ff_hot (pd_current) | pd_current.idd_ua | at most 1 uA | 0.002137 met | 8.391e-05 met | 0.1032 met | 3.756e-05 met | 0.2005 met |
| Untrimmed IF DC offset, sigma, mean of the two frozen LO states, one nominal sample (offset) | offset.offset_mv | at most 10 mV | -4.585e-11 met | -1.826e-11 met | 4.063e-11 met | 1.199e-11 met | -3.164e-11 met |
| Common-mode feedback loop phase margin (cmfb_stability) | cmfb_loop.phase_margin_deg | at least 45 deg | 79.43 met | 79.71 met | 79.45 met | 79.08 met | 79.63 met |
| Reference start-up after a supply ramp (ref_startup) | startup.settle_ns | at most 1000 ns | 44.04 met | 47.82 met | 29.99 met | 58.04 met | 35.25 met |
| Start-up branch current after start, the larger of the two ramps (startup_branch) | startup.branch_ua | at most 1 uA | 0.007849 met | 0.0002922 met | 0.01202 met | 0.0001583 met | 0.2731 met |
| Double-sideband noise figure, estimated from .noise with the quad frozen, stretch (nf_dsb) | noise.nf_dsb_db | at most 12 dB | 15.59 missed | 14.72 missed | 15.53 missed | 14.25 missed | 15.26 missed |

Limits are those of signoff/ronquad.limits.toml, and startup_branch is the project row of signoff/ronquad.toml. The typical gain, power and power-down rows are stated at one corner in the limits. They are compared here with the same limit and listed apart under Findings. The offset row holds the sigma of 30 samples, so the nominal sample shows only the systematic offset, which is judged by its magnitude. The noise row is a stretch row. A cell reads failed where the run failed, crashed or printed no such figure.

## Saturation margins and node voltages

| Device or node | tt | ss_cold | ff_hot | ss_hot_low | ff_cold_low | ff_hot_low | ss_cold_lowres | ff_hot_highres |
|---|---|---|---|---|---|---|---|---|
| xcore.xgm.xtail_p, Vds - Vdsat (V) | 0.140 | 0.073 | 0.214 | 0.112 | 0.055 | 0.097 | 0.050 | 0.249 |
| xcore.xgm.xtail_n, Vds - Vdsat (V) | 0.140 | 0.073 | 0.214 | 0.112 | 0.055 | 0.097 | 0.050 | 0.249 |
| xcore.xgm.xsink_p, Vds - Vdsat (V) | 0.287 | 0.204 | 0.391 | 0.277 | 0.195 | 0.285 | 0.206 | 0.409 |
| xcore.xgm.xsink_n, Vds - Vdsat (V) | 0.287 | 0.204 | 0.391 | 0.277 | 0.195 | 0.285 | 0.206 | 0.409 |
| xbias.xm_sink_bp, Vds - Vdsat (V) | 0.341 | 0.197 | 0.437 | 0.196 | 0.194 | 0.159 | 0.125 | 0.548 |
| xbias.xm_sink_rf, Vds - Vdsat (V) | 0.139 | 0.098 | 0.117 | -0.017 | 0.183 | -0.004 | 0.018 | 0.233 |
| xbias.xm_sink_gp, Vds - Vdsat (V) | 0.514 | 0.323 | 0.662 | 0.380 | 0.328 | 0.361 | 0.266 | 0.744 |
| xbias.xm_cm_feed, Vds - Vdsat (V) | 0.966 | 0.812 | 1.096 | 0.790 | 0.820 | 0.779 | 0.768 | 1.154 |
| xbias.xm_lo_feed, Vds - Vdsat (V) | 0.352 | 0.385 | 0.262 | 0.131 | 0.436 | 0.128 | 0.297 | 0.355 |
| xbias.xm_tail_copy, Vds - Vdsat (V) | 0.145 | 0.075 | 0.225 | 0.120 | 0.064 | 0.120 | 0.056 | 0.252 |
| xcmfb.xt1, Vds - Vdsat (V) | 0.151 | 0.097 | 0.181 | 0.060 | 0.107 | 0.053 | 0.065 | 0.224 |
| xcmfb.xt2, Vds - Vdsat (V) | 0.136 | 0.082 | 0.165 | 0.043 | 0.090 | 0.033 | 0.048 | 0.216 |
| xcmfb.xm4, Vds - Vdsat (V) | 0.541 | 0.478 | 0.557 | 0.355 | 0.477 | 0.319 | 0.398 | 0.673 |
| Tail source-drain voltage, p side (V) | 0.395 | 0.251 | 0.556 | 0.383 | 0.251 | 0.403 | 0.265 | 0.541 |
| Tail source-drain voltage, n side (V) | 0.395 | 0.251 | 0.556 | 0.383 | 0.251 | 0.403 | 0.265 | 0.541 |
| Fold node fold_p (V) | 0.629 | 0.444 | 0.851 | 0.653 | 0.442 | 0.683 | 0.475 | 0.826 |
| Fold node fold_n (V) | 0.629 | 0.444 | 0.851 | 0.653 | 0.442 | 0.683 | 0.475 | 0.826 |
| vcm_rf (V) | 0.327 | 0.218 | 0.386 | 0.197 | 0.315 | 0.239 | 0.162 | 0.462 |
| vdd - vcm_lo (V) | 0.494 | 0.485 | 0.453 | 0.285 | 0.544 | 0.300 | 0.419 | 0.517 |
| IF common mode (V) | 1.104 | 0.996 | 1.211 | 1.000 | 0.999 | 1.006 | 1.001 | 1.199 |
| Reference current, xref.xm_n2 (uA) | 20.47 | 11.92 | 33.41 | 18.81 | 15.73 | 26.50 | 18.09 | 23.48 |

Margins are |Vds| - |Vdsat| from the operating point of the reference, bias, core and CMFB with the LO frozen in one state, as benches/offset.sp builds them. A collapsed operating point (reference current outside 0.5 to 1.5 times its design value, or IF common mode outside 0.4 to 0.8 vdd) gives no figure.

## Findings

Rows missed at a crossing:

- nf_dsb at ss_hot_low: 15.59 dB (at most 12 dB), a stretch row
- nf_dsb at ff_cold_low: 14.72 dB (at most 12 dB), a stretch row
- nf_dsb at ff_hot_low: 15.53 dB (at most 12 dB), a stretch row
- nf_dsb at ss_cold_lowres: 14.25 dB (at most 12 dB), a stretch row
- nf_dsb at ff_hot_highres: 15.26 dB (at most 12 dB), a stretch row

Rows that the limits state at one corner alone, outside their limit at a crossing:

- conv_gain_typ at ff_cold_low: 10.94 dB (at least 11 dB)
- conv_gain_typ at ff_hot_low: 10.77 dB (at least 11 dB)

Current sources with a negative margin:

- xbias.xm_sink_rf at ss_hot_low: -0.017 V
- xbias.xm_sink_rf at ff_hot_low: -0.004 V

Runs that failed or gave no figure:

None.

## Sources

Every figure above is simulated. crossings/saturation.sp always runs with --schematic, since its device probes need the schematic's instance names. The bench runs use whatever netlist signoff sim chooses for the configuration. 43 runs said that they simulated the schematic netlists.
