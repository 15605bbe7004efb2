* Macro bench held in RUN: the top cell with the sequencer's outputs at their RUN levels
* The deck starts from a settled operating point (supplies up, the pump in phase 1, the error
* amplifier's zero capacitor at the VEA that the load needs), so 20 us reach the state that a
* whole start-up would take milliseconds to settle into.
vdd_source vdd_s 0 dc {vdd}
rdd_source vdd_s vdd 0.05
vccd_source vccd_s 0 dc {vccd}
rccd_source vccd_s vccd 1

* 2 MHz bench clock, EN and LED_ON high
vclk clk_s 0 pulse(0 {vccd} 0 5n 5n 245n 500n)
rclk clk_s clk 100
ven en_s 0 dc {vccd}
ren en_s en 1k
vled_on led_on_s 0 dc {vccd}
rled_on led_on_s led_on 1k

* trim codes
vtrim_r0 r0s 0 dc {ref0 * vccd}
vtrim_r1 r1s 0 dc {ref1 * vccd}
vtrim_r2 r2s 0 dc {ref2 * vccd}
vtrim_r3 r3s 0 dc {ref3 * vccd}
vtrim_l0 l0s 0 dc {led0 * vccd}
vtrim_l1 l1s 0 dc {led1 * vccd}
vtrim_l2 l2s 0 dc {led2 * vccd}
vtrim_l3 l3s 0 dc {led3 * vccd}
rtrim_r0 r0s trim_ref0 1k
rtrim_r1 r1s trim_ref1 1k
rtrim_r2 r2s trim_ref2 1k
rtrim_r3 r3s trim_ref3 1k
rtrim_l0 l0s trim_led0 1k
rtrim_l1 l1s trim_led1 1k
rtrim_l2 l2s trim_led2 1k
rtrim_l3 l3s trim_led3 1k

* flying and output capacitors with their ESR
cfly cfp cfly_esr 100n
rfly_esr cfly_esr cfn 0.05
cout vout cout_esr 470n
rout_esr cout_esr 0 0.02

* LED bench model: {vled} at 20 mA and 27 C
vled_drop vout led_a dc {vled - 0.7295 - 0.1}
rled led_a led_b 5
dled led_b led led_junction
.model led_junction d is=1e-14 n=1

* production meter left on the VREF pin
rmeter vref vref_meter 10meg
cmeter vref_meter 0 50p

xdut vdd 0 vccd clk en led_on trim_ref0 trim_ref1 trim_ref2 trim_ref3 trim_led0 trim_led1 trim_led2 trim_led3
+ ready cfp cfn vout led vref opal_pump

* sequencer held in RUN
* Bench levels in place of the RTL: the outputs sit at VCCD or 0 through the 2 kohm of a small
* cell, and CLKP is the 1 MHz pump clock with 1 ns edges, low (phase 1) at the start.
.subckt opal_ctrl clk en pre_ok pg led_on bias_en pump_en pre clkp soft_start led_en ready VCCD VSS
vhigh high VSS dc {vccd}
vclkp clkp_o VSS pulse(0 {vccd} 0.5u 1n 1n 499n 1u)
rbias high bias_en 2k
rpump high pump_en 2k
rpre VSS pre 2k
rclkp clkp_o clkp 2k
rsoft VSS soft_start 2k
rled high led_en 2k
rready high ready 2k
.ends opal_ctrl
