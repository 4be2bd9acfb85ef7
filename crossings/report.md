# Ronquad at the crossed conditions

This file is generated. `make crossings` (crossings/run.tcl) wrote it on 2026-12-24 05:34 UTC from commit 703c0d9, in 21.6 min with 3 ngspice processes at once.

The crossed conditions are the combinations of process, supply, temperature and resistor corner that the specification allows and that the CI corners of signoff/ronquad.toml do not cover. Each bench of signoff/ronquad.toml was run at the five of them in one `signoff sim` call of crossings/crossings.toml with the corner list, conv_gain at the default LO of 2.4 GHz alone and offset with 30 fixed-seed samples. crossings/saturation.sp was run at all eight conditions in one call. The calls and signoff's logs are in build/crossings/.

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

Each condition is read from the deck that signoff sim wrote for its saturation run. benches/startup.sp and crossings/saturation.sp give no figure unless the reference current lies within 0.5 and 1.5 times its design current. At the CI corners the decks take it from their own table, and at a crossing from the parameter iref_design_ua of crossings/crossings.toml.

## Bench figures

| Row | ss_hot_low | ff_cold_low | ff_hot_low | ss_cold_lowres | ff_hot_highres | signoff sim |
|---|---|---|---|---|---|---|
| conv_gain | 11.45 | 10.9 | 10.12 | 11.57 | 12.14 | met |
| conv_gain_typ | 11.45 | 10.9 | 10.12 | 11.57 | 12.14 | missed |
| power | 4.013 | 3.84 | 5.481 | 4.247 | 6.21 | missed |
| wakeup | 168.9 | 162.9 | 118 | 200.9 | 115 | met |
| pd_current | 0.00229 | 0.0002039 | 0.1042 | 0.0001567 | 0.2021 | met |
| offset | 2.915 | 3.304 | 3.809 | 2.56 | 4.608 | met |
| cmfb_stability | 79.21 | 78.94 | 79.2 | 78.45 | 78.77 | met |
| ref_startup | 61.25 | 155.5 | 15.92 | 241.7 | 17.29 | met |
| startup_branch | 0.0176 | 0.0007043 | 0.03155 | 0.0004034 | 0.3727 | met |
| nf_dsb | 12.43 | 9.725 | 11.63 | 9.508 | 11.67 | missed |
| iq_gain_i | 10.84 | 10.16 | 9.64 | 10.36 | 11.42 | met on the schematic |
| iq_gain_q | 10.9 | 10.1 | 9.578 | 10.24 | 11.36 | met on the schematic |
| iq_irr | 37.03 | 39.82 | 48.39 | 42.9 | 39.6 | met on the schematic |
| iq_irr_stretch | 37.03 | 39.82 | 48.39 | 42.9 | 39.6 | missed on the schematic |

Each figure is the row's value at that condition from the spec/values.csv that signoff sim left, and the last column is the verdict that signoff sim printed for the row over the five conditions, against the limits of signoff/ronquad.toml and the locked limits that it includes, or for the quadrature mode's iq bench against signoff/ronquad_iq.toml and its own limits (crossings/crossings_iq.toml). signoff sim judges every row at every condition it is given, so the rows that the limits state at one corner (conv_gain_typ and power at tt, pd_current at ff_hot) are judged here too and are reported for information. The offset row is the sigma of 30 fixed-seed samples. nf_dsb and iq_irr_stretch are stretch rows. signoff sim leaves no values for a row where any of its runs failed, so such a row reads no figure at every condition and its runs are listed under Findings.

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

The smallest margin is 53 mV, xbias.xm_sink_rf at ss_hot_low.

## Findings

Rows that signoff sim judged missed over the crossings:

- nf_dsb, 12.4285 dB (at most 12) at ss_hot_low; 5 values from 9.5083 to 12.428, 1 outside, a stretch row
- iq_irr_stretch, 37.0304 dB (at least 40) at ss_hot_low; 5 values from 37.03 to 48.387, 3 outside, a stretch row

Rows that the limits state at one corner alone, missed at a crossing, for information:

- conv_gain_typ, 10.1191 dB (at least 11) at ff_hot_low flo=2400000000.0; 5 values from 10.119 to 12.141, 2 outside, a row stated at tt
- power, 6.20987 mW (at most 6) at ff_hot_highres flo=2400000000.0; 5 values from 3.8402 to 6.2099, 1 outside, a row stated at tt

Rows that signoff sim did not measure:

None.

Current sources with a negative margin:

None.

Calls and runs that failed or gave no figure:

None.

## Runs

| Bench | Command | Netlist | Run time (min) |
|---|---|---|---|
| conv_gain | `signoff sim -j 3 crossings/crossings.toml conv_gain --corner ss_hot_low,ff_cold_low,ff_hot_low,ss_cold_lowres,ff_hot_highres --at flo=2.4e9` | every block extracted | 7.0 |
| wakeup | `signoff sim -j 3 crossings/crossings.toml wakeup --corner ss_hot_low,ff_cold_low,ff_hot_low,ss_cold_lowres,ff_hot_highres` | every block extracted | 6.8 |
| pd_current | `signoff sim -j 3 crossings/crossings.toml pd_current --corner ss_hot_low,ff_cold_low,ff_hot_low,ss_cold_lowres,ff_hot_highres` | every block extracted | 0.3 |
| offset | `signoff sim -j 3 crossings/crossings.toml offset --corner ss_hot_low,ff_cold_low,ff_hot_low,ss_cold_lowres,ff_hot_highres --samples 30` | every block extracted | 1.3 |
| cmfb_loop | `signoff sim -j 3 crossings/crossings.toml cmfb_loop --corner ss_hot_low,ff_cold_low,ff_hot_low,ss_cold_lowres,ff_hot_highres` | every block extracted | 0.1 |
| startup | `signoff sim -j 3 crossings/crossings.toml startup --corner ss_hot_low,ff_cold_low,ff_hot_low,ss_cold_lowres,ff_hot_highres` | every block extracted | 2.1 |
| noise | `signoff sim -j 3 crossings/crossings.toml noise --corner ss_hot_low,ff_cold_low,ff_hot_low,ss_cold_lowres,ff_hot_highres` | every block extracted | 0.1 |
| iq | `signoff sim -j 3 crossings/crossings_iq.toml iq --corner ss_hot_low,ff_cold_low,ff_hot_low,ss_cold_lowres,ff_hot_highres` | schematic of ronquad_lopp, ronquad_lobuf | 3.7 |
| saturation | `signoff sim -j 3 crossings/crossings.toml saturation --corner tt,ss_cold,ff_hot,ss_hot_low,ff_cold_low,ff_hot_low,ss_cold_lowres,ff_hot_highres --schematic` | schematic of ronquad_ref, ronquad_bias, ronquad_core, ronquad_cmfb | 0.0 |

Every figure above is simulated. The saturation deck runs with --schematic, because it reads Vdsat from device probes (@m...[vdsat]) that need the schematic's instance names, which extraction renames. Every bench call simulates what the configuration gives, which signoff sim reports as above.
