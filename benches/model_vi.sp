opal-pump model: V-I converter and MT held in phase 2
* vea_top (top of the error amplifier swing) comes from the command bench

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
* LED feed-forward on, as at 20 mA
vledff ledff_s 0 {vdd}
rledff ledff_s ledff 1k
vledffb ledffb_s 0 0
rledffb ledffb_s ledffb 1k

* bias and reference
iib vdd ib 5u
vref_source vref_s 0 1.222
rref vref_s vref 1k

* VEA ramped slowly through the range, then the fully-on point: VEA at the top of the
* error amplifier's swing with VOUT 0.1 V below the open-circuit phase-2 level. A DC sweep
* here lets gmin stepping flip the flying latch, so the ramp is a transient.
vea_source vea_s 0 pwl(0 0.2 5u 0.2 105u 2.2 110u {vea_top} 130u {vea_top})
rea vea_s vea 100k

* flying capacitor as a source with its ESR, VOUT held
vfly cfly_s cfn {vdd - 0.05}
rfly_esr cfly_s cfp 0.05
vout_hold vout_h 0 pwl(0 4.75 105u 4.75 110u {2*vdd - 0.15} 130u {2*vdd - 0.15})
rout_hold vout_h vout 0.02

xpump vdd 0 en enb clkp clkpb pre preb cfp cfn vout mtg vwell ph2 ph2b opal_pump_stage
* the sink's sense node at 20 mA, through copies of RS and its return metal
isense 0 sense dc 20m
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
set filetype=binary
save v(vea) i(vout_hold) i(vfly)
tran 50n 130u 0 50n
write model_vi.raw
meas tran i_phase2 find i(vout_hold) at=129u
let r_phase2 = 0.1/i_phase2 - 0.02
echo "r_phase2 = $&r_phase2"
echo "i_phase2 = $&i_phase2"
.endc
.end
