opal-pump model: pump stage held in phase 1

* supply with the bench's source resistance
vdd_source vdd_s 0 {vdd}
rdd_source vdd_s vdd 0.05

* enables and states at VDD level through 1 kohm, pump held in phase 1
ven en_s 0 {vdd}
ren en_s en 1k
venb enb_s 0 0
renb enb_s enb 1k
vclkp clkp_s 0 0
rclkp clkp_s clkp 1k
vclkpb clkpb_s 0 {vdd}
rclkpb clkpb_s clkpb 1k
vpre pre_s 0 0
rpre pre_s pre 1k
vpreb preb_s 0 {vdd}
rpreb preb_s preb 1k
vsoft soft_s 0 0
rsoft soft_s soft 1k
vsoftb softb_s 0 {vdd}
rsoftb softb_s softb 1k
vledff ledff_s 0 0
rledff ledff_s ledff 1k
vledffb ledffb_s 0 {vdd}
rledffb ledffb_s ledffb 1k

iib vdd ib 5u
vref_source vref_s 0 1.222
rref vref_s vref 1k
vea_source vea_s 0 1.0
rea vea_s vea 100k

* flying capacitor as a source 0.1 V short of VDD, with its ESR
vfly cfly_s cfn {vdd - 0.1}
rfly_esr cfly_s cfp 0.05
vout_hold vout_h 0 4.75
rout_hold vout_h vout 0.02

xpump vdd 0 en enb clkp clkpb pre preb cfp cfn vout mtg vwell ph2 ph2b opal_pump_stage
* the sink's sense node with the LED off
rsense sense 0 sky130_fd_pr__res_generic_m1 w=12 l=484
* over-voltage tap of the divider at VOUT = 4.75 V, 2 % under VREF
vov_source vov_s 0 1.198
rov vov_s vov 1k
xgate vdd 0 en enb ib vref vea soft softb ledff ledffb pre preb cfp vout mtg vwell ph2 ph2b sense vov vfl opal_gate_drive

* phase-1 state of the flying latch; an operating point alone finds its metastable state,
* so the latch starts from this state and a short transient lets it settle
.ic v(xpump.la)=0 v(xpump.lb)={vdd} v(xpump.fl)=0 v(xpump.lai)={vdd}

.control
set num_threads=1
save i(vfly) v(xpump.fl)
tran 10n 3u 0 10n
meas tran i_phase1 find i(vfly) at=2.9u
meas tran m3_gate find v(xpump.fl) at=2.9u
let r_phase1 = 0.1/i_phase1
echo "r_phase1 = $&r_phase1"
echo "i_phase1 = $&i_phase1"
echo "m3_gate_v = $&m3_gate"
.endc
.end
