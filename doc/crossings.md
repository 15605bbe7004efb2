# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges that the four
sign-off corners do not combine, on the schematics with the bandgap core extracted. The runs are made by
`make crossings` (configuration benches/crossings.toml) and this file is written from their figures.

| crossing | devices | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rc_typical | ss | 3.0 V | -20 C | typical |
| ff_hot_low_supply | ff | 3.0 V | 85 C | low |
| ss_hot_rc_low | ss | 3.6 V | 85 C | low |
| ff_cold_rc_high | ff | 3.0 V | -20 C | high |

| block | bench | crossing | figure | limit | value | verdict |
|---|---|---|---|---|---|---|
| opal_bandgap | bg_loop | ss_cold_rc_typical | pm_deg | at least 45 deg | 64.51 | met |
| opal_bandgap | bg_loop | ff_hot_low_supply | pm_deg | at least 45 deg | 63.68 | met |
| opal_bandgap | bg_loop | ss_hot_rc_low | pm_deg | at least 45 deg | 63.9 | met |
| opal_bandgap | bg_loop | ff_cold_rc_high | pm_deg | at least 45 deg | 66.09 | met |
| opal_bandgap | bg_start | ss_cold_rc_typical | t_settle_us | at most 30 us | 9.818 | met |
| opal_bandgap | bg_start | ff_hot_low_supply | t_settle_us | at most 30 us | 8.33 | met |
| opal_bandgap | bg_start | ss_hot_rc_low | t_settle_us | at most 30 us | 7.738 | met |
| opal_bandgap | bg_start | ff_cold_rc_high | t_settle_us | at most 30 us | 8.696 | met |
| opal_error_amp | ea_check | ss_cold_rc_typical | sense_vea_up_when_vout_down | at least 1 | 1 | met |
| opal_error_amp | ea_check | ff_hot_low_supply | sense_vea_up_when_vout_down | at least 1 | 1 | met |
| opal_error_amp | ea_check | ss_hot_rc_low | sense_vea_up_when_vout_down | at least 1 | 1 | met |
| opal_error_amp | ea_check | ff_cold_rc_high | sense_vea_up_when_vout_down | at least 1 | 1 | met |
| opal_error_amp | ea_check | ss_cold_rc_typical | dc_over_60k | at least 10 | 31.29 | met |
| opal_error_amp | ea_check | ff_hot_low_supply | dc_over_60k | at least 10 | 26.8 | met |
| opal_error_amp | ea_check | ss_hot_rc_low | dc_over_60k | at least 10 | 27.72 | met |
| opal_error_amp | ea_check | ff_cold_rc_high | dc_over_60k | at least 10 | 31.96 | met |
| opal_comparator | cmp_check | ss_cold_rc_typical | pre_ok_rise_v | at least 2.2 and at most 2.6 V | 2.41 | met |
| opal_comparator | cmp_check | ff_hot_low_supply | pre_ok_rise_v | at least 2.2 and at most 2.6 V | 2.416 | met |
| opal_comparator | cmp_check | ss_hot_rc_low | pre_ok_rise_v | at least 2.2 and at most 2.6 V | 2.414 | met |
| opal_comparator | cmp_check | ff_cold_rc_high | pre_ok_rise_v | at least 2.2 and at most 2.6 V | 2.411 | met |
| opal_comparator | cmp_check | ss_cold_rc_typical | pg_rise_v | at least 4.6075 and at most 4.72 V | 4.624 | met |
| opal_comparator | cmp_check | ff_hot_low_supply | pg_rise_v | at least 4.6075 and at most 4.72 V | 4.639 | met |
| opal_comparator | cmp_check | ss_hot_rc_low | pg_rise_v | at least 4.6075 and at most 4.72 V | 4.635 | met |
| opal_comparator | cmp_check | ff_cold_rc_high | pg_rise_v | at least 4.6075 and at most 4.72 V | 4.629 | met |
| opal_led_sink | sink_loop | ss_cold_rc_typical | pm_deg | at least 45 deg | 59.63 | met |
| opal_led_sink | sink_loop | ff_hot_low_supply | pm_deg | at least 45 deg | 77.37 | met |
| opal_led_sink | sink_loop | ss_hot_rc_low | pm_deg | at least 45 deg | 74.86 | met |
| opal_led_sink | sink_loop | ff_cold_rc_high | pm_deg | at least 45 deg | 54.34 | met |
| opal_level_shift | ls_check | ss_cold_rc_typical | ls_tpd_lo_ns | at most 25 ns | 4.339 | met |
| opal_level_shift | ls_check | ff_hot_low_supply | ls_tpd_lo_ns | at most 25 ns | 3.79 | met |
| opal_level_shift | ls_check | ss_hot_rc_low | ls_tpd_lo_ns | at most 25 ns | 4.652 | met |
| opal_level_shift | ls_check | ff_cold_rc_high | ls_tpd_lo_ns | at most 25 ns | 3.668 | met |
| opal_bandgap, opal_led_sink (DC trim bench) | trim | ss_cold_rc_typical | iled_err_pct | at most 5 % | 1.687 | met |
| opal_bandgap, opal_led_sink (DC trim bench) | trim | ff_hot_low_supply | iled_err_pct | at most 5 % | 0.553 | met |
| opal_bandgap, opal_led_sink (DC trim bench) | trim | ss_hot_rc_low | iled_err_pct | at most 5 % | 0.5743 | met |
| opal_bandgap, opal_led_sink (DC trim bench) | trim | ff_cold_rc_high | iled_err_pct | at most 5 % | 1.522 | met |
| opal_pump_stage, opal_gate_drive | pump_check | ss_cold_rc_typical | body_fwd_max_v | at most 0.3 V | 0.2399 | met |
| opal_pump_stage, opal_gate_drive | pump_check | ff_hot_low_supply | body_fwd_max_v | at most 0.3 V | 0.1895 | met |
| opal_pump_stage, opal_gate_drive | pump_check | ss_hot_rc_low | body_fwd_max_v | at most 0.3 V | 0.2473 | met |
| opal_pump_stage, opal_gate_drive | pump_check | ff_cold_rc_high | body_fwd_max_v | at most 0.3 V | 0.2195 | met |
| opal_pump_stage, opal_gate_drive | pump_check | ss_cold_rc_typical | vgs_max_v | at most 5.5 V | 4.01 | met |
| opal_pump_stage, opal_gate_drive | pump_check | ff_hot_low_supply | vgs_max_v | at most 5.5 V | 3.916 | met |
| opal_pump_stage, opal_gate_drive | pump_check | ss_hot_rc_low | vgs_max_v | at most 5.5 V | 4.924 | met |
| opal_pump_stage, opal_gate_drive | pump_check | ff_cold_rc_high | vgs_max_v | at most 5.5 V | 4.11 | met |

44 of 44 figures met their limit.
