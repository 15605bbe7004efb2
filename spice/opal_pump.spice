* opal_pump: top cell of the charge-pump LED driver
.subckt opal_pump VDD VSS VCCD CLK EN LED_ON TRIM_REF0 TRIM_REF1 TRIM_REF2 TRIM_REF3
+ TRIM_LED0 TRIM_LED1 TRIM_LED2 TRIM_LED3 READY CFP CFN VOUT LED VREF

* control logic on VCCD
xctrl CLK EN pre_ok pg LED_ON bias_en pump_en pre clkp soft_start led_en READY VCCD VSS opal_ctrl

* level shifters to VDD
xls_bias VCCD VDD VSS bias_en bias bias_b opal_level_shift
xls_pump VCCD VDD VSS pump_en pump pump_b opal_level_shift
xls_pre VCCD VDD VSS pre precharge precharge_b opal_level_shift
xls_clk VCCD VDD VSS clkp clock clock_b opal_level_shift
xls_soft VCCD VDD VSS soft_start soft soft_b opal_level_shift
xls_led VCCD VDD VSS led_en led_enable led_enable_b opal_level_shift
xls_ref0 VCCD VDD VSS TRIM_REF0 tr0 tr0b opal_level_shift
xls_ref1 VCCD VDD VSS TRIM_REF1 tr1 tr1b opal_level_shift
xls_ref2 VCCD VDD VSS TRIM_REF2 tr2 tr2b opal_level_shift
xls_ref3 VCCD VDD VSS TRIM_REF3 tr3 tr3b opal_level_shift
xls_led0 VCCD VDD VSS TRIM_LED0 tl0 tl0b opal_level_shift
xls_led1 VCCD VDD VSS TRIM_LED1 tl1 tl1b opal_level_shift
xls_led2 VCCD VDD VSS TRIM_LED2 tl2 tl2b opal_level_shift
xls_led3 VCCD VDD VSS TRIM_LED3 tl3 tl3b opal_level_shift

* reference and its users
xbandgap VDD VSS bias bias_b tr0 tr1 tr2 tr3 tr0b tr1b tr2b tr3b VREF iptat ib_ea ib_cmp1 ib_cmp2 ib_gd ib_sink opal_bandgap
xerror VDD VSS bias bias_b ib_ea VREF VOUT vea vpre vpg vov vfl opal_error_amp
xcmp_pre VDD VSS VCCD bias bias_b ib_cmp1 vpre VREF pre_ok opal_comparator
xcmp_pg VDD VSS VCCD bias bias_b ib_cmp2 vpg VREF pg opal_comparator

* power stage
xgate VDD VSS pump pump_b ib_gd VREF vea soft soft_b led_enable led_enable_b precharge precharge_b CFP VOUT mtg vwell ph2 ph2b
+ led_sense vov vfl opal_gate_drive
xpump VDD VSS pump pump_b clock clock_b precharge precharge_b CFP CFN VOUT mtg vwell ph2 ph2b opal_pump_stage

* LED sink
xsink VDD VSS led_enable led_enable_b ib_sink iptat LED tl0 tl1 tl2 tl3 tl0b tl1b tl2b tl3b led_sense opal_led_sink

* wire estimates of the routes between blocks
cw_vref VREF VSS 200f
cw_vea vea VSS 100f
cw_iptat iptat VSS 150f
cw_vpre vpre VSS 50f
cw_vpg vpg VSS 50f
cw_vov vov VSS 50f
cw_vfl vfl VSS 50f
cw_led_sense led_sense VSS 100f
cw_clock clock VSS 100f
cw_clock_b clock_b VSS 100f
cw_led led_enable VSS 100f
cw_led_b led_enable_b VSS 100f
.ends opal_pump
