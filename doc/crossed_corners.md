# ARCIF crossed corners

The blocks were simulated at crossings of the specification's ranges of process, supply and
temperature by `make crossed` (sweeps/crossed.toml) on 2026-12-21, outside CI. Each block's
shortest bench ran once at each crossing, without mismatch, on the extracted flash (the layout
key of signoff/arcif.toml) and the schematics of the other blocks, and each figure is judged
by signoff against its row in signoff/arcif.toml or signoff/arcif.limits.toml.
Rows that the project sets at the typical corner alone are judged by the same limit here, and
rows of a mismatch run are left out.

## 1. Corners

The crossings are listed below. VDDD equals VDDA at each.

| Corner | Process | VDDA (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_m40_1v62_rclow | ss | 1.62 | -40 | low |
| ff_85_1v62_rchigh | ff | 1.62 | 85 | high |
| ff_m40_1v98 | ff | 1.98 | -40 | nominal |
| sf_27_1v8 | sf | 1.8 | 27 | nominal |
| fs_27_1v8 | fs | 1.8 | 27 | nominal |

## 2. Figures

Every figure that a row holds is given below, with the row's limit and the verdict.

| Corner | Bench | Row | Figure | Value | Unit | Limit | Result |
|---|---|---|---|---|---|---|---|
| ss_m40_1v62_rclow | channel | active_power | channel.power_mw | 2.431 | mW | at most 2.4 | missed |
| ss_m40_1v62_rclow | channel | channel_typical | channel.exact_pct | 39.84 | % | at least 90 | missed |
| ss_m40_1v62_rclow | channel | channel_corners | channel.max_code_error | 2 | codes | at most 1 | missed |
| ss_m40_1v62_rclow | vga_ac | vga_compression | vga_ac.compression_pct | 5.393 | % | at most 1 | missed |
| ss_m40_1v62_rclow | vga_ac | vga_gain_code0 | vga_ac.gain_c0_db | -0.07952 | dB | at least -0.5, at most 0.5 | met |
| ss_m40_1v62_rclow | vga_ac | vga_gain_code12 | vga_ac.gain_c12_db | 23.49 | dB | at least 23.5, at most 24.5 | missed |
| ss_m40_1v62_rclow | vga_ac | gain_step_mixed_supply (vdd=1.98 vddd=1.62) | vga_ac.step_error_db | 0.1496 | dB | at most 0.5 | met |
| ss_m40_1v62_rclow | vga_ac | offset_dac_sign | vga_ac.dac_sign | 1 | sign | at least 1, at most 1 | met |
| ss_m40_1v62_rclow | vga_ac | offset_dac_lsb | vga_ac.dac_lsb_mv | 0.8844 | mV | at most 1.5 | met |
| ss_m40_1v62_rclow | vga_ac | offset_dac_range | vga_ac.dac_range_mv | 56.16 | mV | at least 45 | met |
| ss_m40_1v62_rclow | vga_ac | vga_bandwidth | vga_ac.bw_mhz | 65.16 | MHz | at least 40 | met |
| ss_m40_1v62_rclow | vga_ac | gain_step | vga_ac.step_error_db | 0.07978 | dB | at most 0.5 | met |
| ss_m40_1v62_rclow | bias | span_reference_error | bias.span_error_db | 0.3665 | dB | at least -0.3, at most 0.3 | missed |
| ss_m40_1v62_rclow | bias | startup_static_current | bias.startup_static_ua | 3.24e-06 | uA | at most 0.01 | met |
| ss_m40_1v62_rclow | bias | startup_static_current_pd | bias.startup_static_pd_ua | 4.554e-16 | uA | at most 0.01 | met |
| ss_m40_1v62_rclow | bias | bias_slow_ramp_startup | bias.ramp10ms_ratio | 1 | ratio | at least 0.98 | met |
| ss_m40_1v62_rclow | bias | bias_startup | bias.startup_ns | 149.8 | ns | at most 500 | met |
| ss_m40_1v62_rclow | bias | bias_ramp_startup | bias.ramp_ratio | 1 | ratio | at least 0.98 | met |
| ss_m40_1v62_rclow | bias | span_loop_phase_margin | bias.pm_deg | 62.41 | deg | at least 45 | met |
| ff_85_1v62_rchigh | channel | active_power | channel.power_mw | 2.214 | mW | at most 2.4 | met |
| ff_85_1v62_rchigh | channel | channel_typical | channel.exact_pct | 99.22 | % | at least 90 | met |
| ff_85_1v62_rchigh | channel | channel_corners | channel.max_code_error | 1 | codes | at most 1 | met |
| ff_85_1v62_rchigh | thresholds | decision_margin | thresholds.decision_margin_ns | 3.562 | ns | at least 1.5 | met |
| ff_85_1v62_rchigh | thresholds | threshold_span | thresholds.span_error_db | -0.7698 | dB | at least -0.3, at most 0.3 | missed |
| ff_85_1v62_rchigh | vga_ac | vga_compression | vga_ac.compression_pct | 9.014 | % | at most 1 | missed |
| ff_85_1v62_rchigh | vga_ac | vga_gain_code0 | vga_ac.gain_c0_db | -0.1073 | dB | at least -0.5, at most 0.5 | met |
| ff_85_1v62_rchigh | vga_ac | vga_gain_code12 | vga_ac.gain_c12_db | 23.51 | dB | at least 23.5, at most 24.5 | met |
| ff_85_1v62_rchigh | vga_ac | gain_step_mixed_supply (vdd=1.98 vddd=1.62) | vga_ac.step_error_db | 0.1439 | dB | at most 0.5 | met |
| ff_85_1v62_rchigh | vga_ac | offset_dac_sign | vga_ac.dac_sign | 1 | sign | at least 1, at most 1 | met |
| ff_85_1v62_rchigh | vga_ac | offset_dac_lsb | vga_ac.dac_lsb_mv | 1.263 | mV | at most 1.5 | met |
| ff_85_1v62_rchigh | vga_ac | offset_dac_range | vga_ac.dac_range_mv | 80.21 | mV | at least 45 | met |
| ff_85_1v62_rchigh | vga_ac | vga_bandwidth | vga_ac.bw_mhz | 45.25 | MHz | at least 40 | met |
| ff_85_1v62_rchigh | vga_ac | gain_step | vga_ac.step_error_db | 0.112 | dB | at most 0.5 | met |
| ff_85_1v62_rchigh | bias | span_reference_error | bias.span_error_db | -0.6183 | dB | at least -0.3, at most 0.3 | missed |
| ff_85_1v62_rchigh | bias | startup_static_current | bias.startup_static_ua | 1.822e-05 | uA | at most 0.01 | met |
| ff_85_1v62_rchigh | bias | startup_static_current_pd | bias.startup_static_pd_ua | 1.53e-08 | uA | at most 0.01 | met |
| ff_85_1v62_rchigh | bias | bias_slow_ramp_startup | bias.ramp10ms_ratio | 1 | ratio | at least 0.98 | met |
| ff_85_1v62_rchigh | bias | bias_startup | bias.startup_ns | 147.4 | ns | at most 500 | met |
| ff_85_1v62_rchigh | bias | bias_ramp_startup | bias.ramp_ratio | 1 | ratio | at least 0.98 | met |
| ff_85_1v62_rchigh | bias | span_loop_phase_margin | bias.pm_deg | 63.92 | deg | at least 45 | met |
| ff_m40_1v98 | channel | active_power | channel.power_mw | 3.117 | mW | at most 2.4 | missed |
| ff_m40_1v98 | channel | channel_typical | channel.exact_pct | 74.22 | % | at least 90 | missed |
| ff_m40_1v98 | channel | channel_corners | channel.max_code_error | 1 | codes | at most 1 | met |
| ff_m40_1v98 | thresholds | decision_margin | thresholds.decision_margin_ns |  | ns | at least 1.5 | not measured |
| ff_m40_1v98 | thresholds | threshold_span | thresholds.span_error_db | -0.1158 | dB | at least -0.3, at most 0.3 | met |
| ff_m40_1v98 | vga_ac | vga_compression | vga_ac.compression_pct | 4.052 | % | at most 1 | missed |
| ff_m40_1v98 | vga_ac | vga_gain_code0 | vga_ac.gain_c0_db | 0.5787 | dB | at least -0.5, at most 0.5 | missed |
| ff_m40_1v98 | vga_ac | vga_gain_code12 | vga_ac.gain_c12_db | 25.32 | dB | at least 23.5, at most 24.5 | missed |
| ff_m40_1v98 | vga_ac | gain_step_mixed_supply (vdd=1.98 vddd=1.62) | vga_ac.step_error_db | 0.1627 | dB | at most 0.5 | met |
| ff_m40_1v98 | vga_ac | offset_dac_sign | vga_ac.dac_sign | 1 | sign | at least 1, at most 1 | met |
| ff_m40_1v98 | vga_ac | offset_dac_lsb | vga_ac.dac_lsb_mv | 1.278 | mV | at most 1.5 | met |
| ff_m40_1v98 | vga_ac | offset_dac_range | vga_ac.dac_range_mv | 81.16 | mV | at least 45 | met |
| ff_m40_1v98 | vga_ac | vga_bandwidth | vga_ac.bw_mhz | 54.2 | MHz | at least 40 | met |
| ff_m40_1v98 | vga_ac | gain_step | vga_ac.step_error_db | 0.1627 | dB | at most 0.5 | met |
| ff_m40_1v98 | bias | span_reference_error | bias.span_error_db | -0.2563 | dB | at least -0.3, at most 0.3 | met |
| ff_m40_1v98 | bias | startup_static_current | bias.startup_static_ua | 3.962e-06 | uA | at most 0.01 | met |
| ff_m40_1v98 | bias | startup_static_current_pd | bias.startup_static_pd_ua | 1.695e-15 | uA | at most 0.01 | met |
| ff_m40_1v98 | bias | bias_slow_ramp_startup | bias.ramp10ms_ratio | 1 | ratio | at least 0.98 | met |
| ff_m40_1v98 | bias | bias_startup | bias.startup_ns | 111.5 | ns | at most 500 | met |
| ff_m40_1v98 | bias | bias_ramp_startup | bias.ramp_ratio | 1 | ratio | at least 0.98 | met |
| ff_m40_1v98 | bias | span_loop_phase_margin | bias.pm_deg | 63.76 | deg | at least 45 | met |
| sf_27_1v8 | channel | active_power | channel.power_mw | 2.702 | mW | at most 2.4 | missed |
| sf_27_1v8 | channel | channel_typical | channel.exact_pct | 96.09 | % | at least 90 | met |
| sf_27_1v8 | channel | channel_corners | channel.max_code_error | 1 | codes | at most 1 | met |
| sf_27_1v8 | thresholds | decision_margin | thresholds.decision_margin_ns | 2.343 | ns | at least 1.5 | met |
| sf_27_1v8 | thresholds | threshold_span | thresholds.span_error_db | -0.3577 | dB | at least -0.3, at most 0.3 | missed |
| sf_27_1v8 | vga_ac | vga_compression | vga_ac.compression_pct | 3.591 | % | at most 1 | missed |
| sf_27_1v8 | vga_ac | vga_gain_code0 | vga_ac.gain_c0_db | 0.04783 | dB | at least -0.5, at most 0.5 | met |
| sf_27_1v8 | vga_ac | vga_gain_code12 | vga_ac.gain_c12_db | 23.9 | dB | at least 23.5, at most 24.5 | met |
| sf_27_1v8 | vga_ac | gain_step_mixed_supply (vdd=1.98 vddd=1.62) | vga_ac.step_error_db | 0.08936 | dB | at most 0.5 | met |
| sf_27_1v8 | vga_ac | offset_dac_sign | vga_ac.dac_sign | 1 | sign | at least 1, at most 1 | met |
| sf_27_1v8 | vga_ac | offset_dac_lsb | vga_ac.dac_lsb_mv | 1.239 | mV | at most 1.5 | met |
| sf_27_1v8 | vga_ac | offset_dac_range | vga_ac.dac_range_mv | 78.65 | mV | at least 45 | met |
| sf_27_1v8 | vga_ac | vga_bandwidth | vga_ac.bw_mhz | 55.46 | MHz | at least 40 | met |
| sf_27_1v8 | vga_ac | gain_step | vga_ac.step_error_db | 0.06297 | dB | at most 0.5 | met |
| sf_27_1v8 | bias | span_reference_error | bias.span_error_db | -0.5177 | dB | at least -0.3, at most 0.3 | missed |
| sf_27_1v8 | bias | startup_static_current | bias.startup_static_ua | 5.404e-06 | uA | at most 0.01 | met |
| sf_27_1v8 | bias | startup_static_current_pd | bias.startup_static_pd_ua | 4.402e-12 | uA | at most 0.01 | met |
| sf_27_1v8 | bias | bias_slow_ramp_startup | bias.ramp10ms_ratio | 1 | ratio | at least 0.98 | met |
| sf_27_1v8 | bias | bias_startup | bias.startup_ns | 134.6 | ns | at most 500 | met |
| sf_27_1v8 | bias | bias_ramp_startup | bias.ramp_ratio | 1 | ratio | at least 0.98 | met |
| sf_27_1v8 | bias | span_loop_phase_margin | bias.pm_deg | 62.59 | deg | at least 45 | met |
| fs_27_1v8 | channel | active_power | channel.power_mw | 2.931 | mW | at most 2.4 | missed |
| fs_27_1v8 | channel | channel_typical | channel.exact_pct | 89.84 | % | at least 90 | missed |
| fs_27_1v8 | channel | channel_corners | channel.max_code_error | 1 | codes | at most 1 | met |
| fs_27_1v8 | thresholds | decision_margin | thresholds.decision_margin_ns | 3.847 | ns | at least 1.5 | met |
| fs_27_1v8 | thresholds | threshold_span | thresholds.span_error_db | 0.4189 | dB | at least -0.3, at most 0.3 | missed |
| fs_27_1v8 | vga_ac | vga_compression | vga_ac.compression_pct | 2.743 | % | at most 1 | missed |
| fs_27_1v8 | vga_ac | vga_gain_code0 | vga_ac.gain_c0_db | 0.2783 | dB | at least -0.5, at most 0.5 | met |
| fs_27_1v8 | vga_ac | vga_gain_code12 | vga_ac.gain_c12_db | 24.64 | dB | at least 23.5, at most 24.5 | missed |
| fs_27_1v8 | vga_ac | gain_step_mixed_supply (vdd=1.98 vddd=1.62) | vga_ac.step_error_db | 0.1625 | dB | at most 0.5 | met |
| fs_27_1v8 | vga_ac | offset_dac_sign | vga_ac.dac_sign | 1 | sign | at least 1, at most 1 | met |
| fs_27_1v8 | vga_ac | offset_dac_lsb | vga_ac.dac_lsb_mv | 1.003 | mV | at most 1.5 | met |
| fs_27_1v8 | vga_ac | offset_dac_range | vga_ac.dac_range_mv | 63.7 | mV | at least 45 | met |
| fs_27_1v8 | vga_ac | vga_bandwidth | vga_ac.bw_mhz | 51.46 | MHz | at least 40 | met |
| fs_27_1v8 | vga_ac | gain_step | vga_ac.step_error_db | 0.1136 | dB | at most 0.5 | met |
| fs_27_1v8 | bias | span_reference_error | bias.span_error_db | 0.4115 | dB | at least -0.3, at most 0.3 | missed |
| fs_27_1v8 | bias | startup_static_current | bias.startup_static_ua | 3.612e-06 | uA | at most 0.01 | met |
| fs_27_1v8 | bias | startup_static_current_pd | bias.startup_static_pd_ua | 1.668e-10 | uA | at most 0.01 | met |
| fs_27_1v8 | bias | bias_slow_ramp_startup | bias.ramp10ms_ratio | 1 | ratio | at least 0.98 | met |
| fs_27_1v8 | bias | bias_startup | bias.startup_ns | 116.4 | ns | at most 500 | met |
| fs_27_1v8 | bias | bias_ramp_startup | bias.ramp_ratio | 1 | ratio | at least 0.98 | met |
| fs_27_1v8 | bias | span_loop_phase_margin | bias.pm_deg | 62.54 | deg | at least 45 | met |

## 3. Runs

Each run is listed below with its CPU time (one core) and its outcome.

| Corner | Bench | CPU (min) | Outcome |
|---|---|---|---|
| ss_m40_1v62_rclow | channel | 15.5 | 3 of 3 rows missed or not measured |
| ss_m40_1v62_rclow | thresholds | 9.6 | no result (Not a sign-off. Schematic of sky130_fd_sc_hd__and2b_1, sky130_fd_sc_hd__clkbuf_16, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__buf_1, arcif_bias and 1 more; runs i) |
| ss_m40_1v62_rclow | vga_ac | 14.3 | 2 of 9 rows missed or not measured |
| ss_m40_1v62_rclow | bias | 0.4 | 1 of 7 rows missed or not measured |
| ff_85_1v62_rchigh | channel | 14.9 | every row met |
| ff_85_1v62_rchigh | thresholds | 9.2 | 1 of 2 rows missed or not measured |
| ff_85_1v62_rchigh | vga_ac | 13.7 | 1 of 9 rows missed or not measured |
| ff_85_1v62_rchigh | bias | 0.6 | 1 of 7 rows missed or not measured |
| ff_m40_1v98 | channel | 17.2 | 2 of 3 rows missed or not measured |
| ff_m40_1v98 | thresholds | 12.2 | 1 of 2 rows missed or not measured |
| ff_m40_1v98 | vga_ac | 14.4 | 3 of 9 rows missed or not measured |
| ff_m40_1v98 | bias | 0.9 | every row met |
| sf_27_1v8 | channel | 16.6 | 1 of 3 rows missed or not measured |
| sf_27_1v8 | thresholds | 11.5 | 1 of 2 rows missed or not measured |
| sf_27_1v8 | vga_ac | 15.6 | 1 of 9 rows missed or not measured |
| sf_27_1v8 | bias | 0.6 | 1 of 7 rows missed or not measured |
| fs_27_1v8 | channel | 15.8 | 2 of 3 rows missed or not measured |
| fs_27_1v8 | thresholds | 11.3 | 1 of 2 rows missed or not measured |
| fs_27_1v8 | vga_ac | 15.2 | 2 of 9 rows missed or not measured |
| fs_27_1v8 | bias | 0.9 | 1 of 7 rows missed or not measured |
