* Bench body of the start-up and re-enable cases
* vdd_start = vdd starts the run from an operating point at full supply; 0 gives the 10 us ramp.
vdd_source vdd_s 0 pwl(0 {vdd_start} 10u {vdd})
rdd_source vdd_s vdd 0.05
vccd_source vccd_s 0 dc {vccd}
rccd_source vccd_s vccd 1

* 2 MHz bench clock and commands, real edges through their source resistance
vclk clk_s 0 pulse(0 {vccd} 0 5n 5n 245n 500n)
rclk clk_s clk 100
ven en_s 0 pwl(0 0 {t_en_on} 0 {t_en_on + 5n} {vccd} {t_en_off} {vccd} {t_en_off + 5n} 0
+ {t_en_on2} 0 {t_en_on2 + 5n} {vccd})
ren en_s en 1k
vled_on led_on_s 0 pwl(0 0 {t_led_on} 0 {t_led_on + 5n} {vccd} {t_led_off} {vccd} {t_led_off + 5n} 0)
rled_on led_on_s led_on 1k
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

* LED bench model: {vled} at 20 mA and 27 C, or open with led_open = 1
* The open LED is the same model held 20 V in reverse, so no node of it floats.
vled_drop vout led_a dc {vled - 0.7295 - 0.1 + led_open*20}
rled led_a led_b 5
dled led_b led led_junction
.model led_junction d is=1e-14 n=1

* Decay load, switched onto VOUT at t_load
* With only the 200 uA divider VOUT takes milliseconds to fall to VDD, far too long for a
* whole-macro transient, so the bench speeds the EN-low decay up about a hundredfold with a
* 220 ohm load (20 mA at 4.75 V, a time constant of about 100 us).
rload vout load_d 220
xload load_d load_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=8 ad=116 as=116 pd=810 ps=810
vload load_s 0 pwl(0 0 {t_load} 0 {t_load + 5n} {vdd})
rload_gate load_s load_g 1k

* Bench charger: sets VOUT for the operating point and lets go at 100 ns
* An .ic on VOUT left the operating point at fast_hot to ngspice's transient fallback, which
* drops the .ic, so the charge comes through a diode that turns off once its source falls.
vcharge charge_s 0 pwl(0 {v_charge} 100n {v_charge} 105n 0)
dcharge charge_s vout charge_diode
* drop about 0.14 V at 0.2 mA and 27 C; eg and xti hold is, so the drop scales with absolute temperature
.model charge_diode d is=1e-6 n=1 eg=0.01 xti=0

* production meter left on the VREF pin
rmeter vref vref_meter 10meg
cmeter vref_meter 0 50p

xdut vdd 0 vccd clk en led_on trim_ref0 trim_ref1 trim_ref2 trim_ref3 trim_led0 trim_led1 trim_led2 trim_led3
+ ready cfp cfn vout led vref opal_pump
