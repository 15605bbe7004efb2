opal-pump dynamic model: LED feed-forward current of the gate drive, MT held in phase 2

* supply with the bench's source resistance
vdd_source vdd_s 0 {vdd}
rdd_source vdd_s vdd 0.05

* enables and states at VDD level through 1 kohm, pump held in phase 2
ven en_s 0 {vdd}
ren en_s en 1k
venb enb_s 0 0
renb enb_s enb 1k
vclkp clkp_s 0 {vdd}
rclkp clkp_s clkp 1k
vclkpb clkpb_s 0 0
rclkpb clkpb_s clkpb 1k
vpre pre_s 0 0
rpre pre_s pre 1k
vpreb preb_s 0 {vdd}
rpreb preb_s preb 1k
vsoft soft_s 0 0
rsoft soft_s soft 1k
vsoftb softb_s 0 {vdd}
rsoftb softb_s softb 1k

* LED_ON low, then high, at each VEA
vledff ledff_s 0 pwl(0 0 20u 0 20.1u {vdd} 40u {vdd} 40.1u 0 60u 0 60.1u {vdd} 80u {vdd})
rledff ledff_s ledff 1k
vledffb ledffb_s 0 pwl(0 {vdd} 20u {vdd} 20.1u 0 40u 0 40.1u {vdd} 60u {vdd} 60.1u 0 80u 0)
rledffb ledffb_s ledffb 1k

* bias and reference
iib vdd ib 5u
vref_source vref_s 0 1.222
rref vref_s vref 1k

* VEA below the V-I converter's threshold, then in the range of the 20 mA load
vea_source vea_s 0 pwl(0 0.2 40u 0.2 40.1u 1.0 80u 1.0)
rea vea_s vea 100k

* flying capacitor as a source with its ESR, VOUT held
vfly cfly_s cfn {vdd - 0.05}
rfly_esr cfly_s cfp 0.05
vout_hold vout_h 0 4.75
rout_hold vout_h vout 0.02

xpump vdd 0 en enb clkp clkpb pre preb cfp cfn vout mtg vwell ph2 ph2b opal_pump_stage
* the sink's sense node with LED_ON, through copies of RS and its return metal
isense 0 sense pwl(0 0 20u 0 20.1u 20m 40u 20m 40.1u 0 60u 0 60.1u 20m 80u 20m)
rsense sense sense_b sky130_fd_pr__res_generic_m1 w=12 l=484
rsense_return sense_b 0 sky130_fd_pr__res_generic_m4 w=20 l=120
* over-voltage tap of the divider at VOUT = 4.75 V, 2 % under VREF
vov_source vov_s 0 1.198
rov vov_s vov 1k
xgate vdd 0 en enb ib vref vea soft softb ledff ledffb pre preb cfp vout mtg vwell ph2 ph2b sense vov vfl opal_gate_drive

* phase-2 state of the flying latch
.nodeset v(xpump.la)={2*vdd - 0.05} v(xpump.lb)={vdd} v(xpump.fl)={2*vdd - 0.05} v(xpump.lai)={vdd}

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vea) i(vout_hold) i(vfly)
tran 50n 80u 0 50n
let ictrl = -i(vfly) - i(vout_hold)
meas tran ictrl_low_off avg ictrl from=15u to=19.5u
meas tran ictrl_low_on avg ictrl from=35u to=39.5u
meas tran ictrl_mid_off avg ictrl from=55u to=59.5u
meas tran ictrl_mid_on avg ictrl from=75u to=79.5u
meas tran imt_low_off avg i(vout_hold) from=15u to=19.5u
meas tran imt_low_on avg i(vout_hold) from=35u to=39.5u
meas tran imt_mid_off avg i(vout_hold) from=55u to=59.5u
meas tran imt_mid_on avg i(vout_hold) from=75u to=79.5u
let ff_low = (ictrl_low_on - ictrl_low_off)*1e6
let ff_mid = (ictrl_mid_on - ictrl_mid_off)*1e6
let ff_mt_low = (imt_low_on - imt_low_off)*1e3
let ff_mt_mid = (imt_mid_on - imt_mid_off)*1e3
let ictrl_off = ictrl_low_off*1e6
echo "ff_ictrl_low_ua = $&ff_low"
echo "ff_ictrl_mid_ua = $&ff_mid"
echo "ff_mt_low_ma = $&ff_mt_low"
echo "ff_mt_mid_ma = $&ff_mt_mid"
echo "ictrl_vi_off_ua = $&ictrl_off"
.endc
.end
