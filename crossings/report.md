# Ronquad at the crossed conditions

This file is generated. `make crossings` (crossings/run.tcl) wrote it on 2026-12-23 17:32 UTC from commit ad6cfac, with uncommitted changes to tracked files.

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
| conv_gain | 11.46 met | 10.92 met | 10.13 met | 11.58 met | 12.16 met |
| conv_gain_typ | 11.46 met | 10.92 missed | 10.13 missed | 11.58 met | 12.16 met |
| power | 4.013 met | 3.84 met | 5.481 met | 4.247 met | 6.21 missed |
| wakeup | 168.9 met | 162.9 met | 118 met | 200.9 met | 115 met |
| pd_current | 0.00229 met | 0.0002039 met | 0.1042 met | 0.0001567 met | 0.2021 met |
| offset | 2.915 met | 3.304 met | 3.809 met | 2.56 met | 4.608 met |
| cmfb_stability | 79.21 met | 78.94 met | 79.2 met | 78.45 met | 78.77 met |
| ref_startup | 61.25 met | 155.5 met | 15.92 met | 241.7 met | 17.29 met |
| startup_branch | 0.0176 met | 0.0007043 met | 0.03155 met | 0.0004034 met | 0.3727 met |
| nf_dsb | 15.51 missed | 14.51 missed | 15.56 missed | 14.06 missed | 15.31 missed |

Each cell is the figure and the verdict that signoff sim printed for the row at that condition, against the limits of signoff/ronquad.toml and the locked limits that it includes. signoff sim judges every row at every condition it is given, so the rows that the limits state at one corner (conv_gain_typ and power at tt, pd_current at ff_hot) are judged here too and are reported for information. The offset row is the sigma of 30 fixed-seed samples. The noise row is a stretch row. A cell reads failed where no verdict was printed, and the run is listed under Findings.

## Saturation margins and node voltages

| Device or node | tt | ss_cold | ff_hot | ss_hot_low | ff_cold_low | ff_hot_low | ss_cold_lowres | ff_hot_highres |
|---|---|---|---|---|---|---|---|---|
| xcore.xgm.xtail_p, Vds - Vdsat (V) | 0.167 | 0.077 | 0.258 | 0.139 | 0.064 | 0.119 | 0.056 | 0.304 |
| xcore.xgm.xtail_n, Vds - Vdsat (V) | 0.167 | 0.077 | 0.258 | 0.139 | 0.064 | 0.119 | 0.056 | 0.304 |
| xcore.xgm.xsink_p, Vds - Vdsat (V) | 0.316 | 0.230 | 0.428 | 0.301 | 0.220 | 0.313 | 0.234 | 0.442 |
| xcore.xgm.xsink_n, Vds - Vdsat (V) | 0.316 | 0.230 | 0.428 | 0.301 | 0.220 | 0.313 | 0.234 | 0.442 |
| xbias.xm_sink_bp, Vds - Vdsat (V) | 0.368 | 0.211 | 0.476 | 0.231 | 0.207 | 0.194 | 0.142 | 0.583 |
| xbias.xm_sink_rf, Vds - Vdsat (V) | 0.193 | 0.143 | 0.182 | 0.053 | 0.225 | 0.079 | 0.075 | 0.268 |
| xbias.xm_sink_gp, Vds - Vdsat (V) | 0.545 | 0.340 | 0.707 | 0.418 | 0.346 | 0.401 | 0.287 | 0.784 |
| xbias.xm_cm_feed, Vds - Vdsat (V) | 1.003 | 0.830 | 1.152 | 0.836 | 0.842 | 0.829 | 0.790 | 1.204 |
| xbias.xm_lo_feed, Vds - Vdsat (V) | 0.300 | 0.340 | 0.191 | 0.086 | 0.390 | 0.074 | 0.249 | 0.295 |
| xbias.xm_tail_copy, Vds - Vdsat (V) | 0.174 | 0.081 | 0.277 | 0.150 | 0.076 | 0.148 | 0.063 | 0.312 |
| xcmfb.xt1, Vds - Vdsat (V) | 0.190 | 0.120 | 0.238 | 0.104 | 0.134 | 0.105 | 0.095 | 0.272 |
| xcmfb.xt2, Vds - Vdsat (V) | 0.173 | 0.104 | 0.220 | 0.085 | 0.116 | 0.081 | 0.076 | 0.262 |
| xcmfb.xm4, Vds - Vdsat (V) | 0.520 | 0.463 | 0.523 | 0.335 | 0.459 | 0.290 | 0.379 | 0.647 |
| Tail source-drain voltage, p side (V) | 0.431 | 0.262 | 0.613 | 0.418 | 0.269 | 0.436 | 0.279 | 0.605 |
| Tail source-drain voltage, n side (V) | 0.431 | 0.262 | 0.613 | 0.418 | 0.269 | 0.436 | 0.279 | 0.605 |
| Fold node fold_p (V) | 0.669 | 0.478 | 0.905 | 0.687 | 0.476 | 0.724 | 0.511 | 0.873 |
| Fold node fold_n (V) | 0.669 | 0.478 | 0.905 | 0.687 | 0.476 | 0.724 | 0.511 | 0.873 |
| vcm_rf (V) | 0.271 | 0.195 | 0.291 | 0.143 | 0.280 | 0.178 | 0.134 | 0.365 |
| vdd - vcm_lo (V) | 0.448 | 0.445 | 0.389 | 0.245 | 0.505 | 0.252 | 0.376 | 0.462 |
| IF common mode (V) | 1.106 | 0.998 | 1.215 | 1.004 | 1.001 | 1.013 | 1.004 | 1.202 |
| Reference current, xref.xm_n2 (uA) | 21.27 | 12.13 | 35.38 | 19.27 | 16.68 | 28.11 | 18.42 | 24.68 |

Margins are |Vds| - |Vdsat| from the operating point of the reference, bias, core and CMFB with the LO frozen in one state, as benches/offset.sp builds them. A collapsed operating point (reference current outside 0.5 to 1.5 times its design value, or IF common mode outside 0.4 to 0.8 vdd) gives no figure.

## Findings

Rows missed at a crossing:

- nf_dsb at ss_hot_low: 15.51 dB (at most 12), a stretch row
- nf_dsb at ff_cold_low: 14.51 dB (at most 12), a stretch row
- nf_dsb at ff_hot_low: 15.56 dB (at most 12), a stretch row
- nf_dsb at ss_cold_lowres: 14.06 dB (at most 12), a stretch row
- nf_dsb at ff_hot_highres: 15.31 dB (at most 12), a stretch row

Rows that the limits state at one corner alone, outside their limit at a crossing, for information:

- conv_gain_typ at ff_cold_low: 10.92 dB (at least 11), a row stated at tt
- conv_gain_typ at ff_hot_low: 10.13 dB (at least 11), a row stated at tt
- power at ff_hot_highres: 6.21 mW (at most 6), a row stated at tt

Current sources with a negative margin:

None.

Runs that failed or gave no figure:

None.

## Sources

Every figure above is simulated. crossings/saturation.sp always runs with --schematic, since its device probes need the schematic's instance names. The bench runs use whatever netlist signoff sim chooses for the configuration. 35 runs simulated the extracted netlist of every block. 8 runs simulated the core's schematic as well: saturation.tt, saturation.ss_cold, saturation.ff_hot, saturation.ss_hot_low, saturation.ff_cold_low, saturation.ff_hot_low, saturation.ss_cold_lowres, saturation.ff_hot_highres.
