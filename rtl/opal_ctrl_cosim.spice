* opal_ctrl for the whole-macro runs: its RTL in Icarus through d_cosim, on VCCD levels
.subckt opal_ctrl clk en pre_ok pg led_on bias_en pump_en pre clkp soft_start led_en ready VCCD VSS

* inputs, switching at half of VCCD (1.62 to 1.98 V)
ain [clk en pre_ok pg led_on] [clk_d en_d pre_ok_d pg_d led_on_d] ctrl_in
.model ctrl_in adc_bridge in_low={0.5 * vccd} in_high={0.5 * vccd}

adut [clk_d en_d pre_ok_d pg_d led_on_d] [bias_en_d pump_en_d pre_d clkp_d soft_start_d led_en_d ready_d] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["opal_ctrl.vvp"]

* outputs at VCCD with the 1 ns edges of a small cell; 2 kohm stands for its output resistance
aout [bias_en_d pump_en_d pre_d clkp_d soft_start_d led_en_d ready_d] [bias_en_o pump_en_o pre_o clkp_o soft_start_o led_en_o ready_o] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vccd} t_rise=1n t_fall=1n
rbias bias_en_o bias_en 2k
rpump pump_en_o pump_en 2k
rpre pre_o pre 2k
rclkp clkp_o clkp 2k
rsoft soft_start_o soft_start 2k
rled led_en_o led_en 2k
rready ready_o ready 2k
.ends opal_ctrl
