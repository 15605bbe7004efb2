opal-pump model: pump clocked at a fixed VEA into a held VOUT
* vea_run comes from the command bench; the mean current into VOUT over whole periods gives D

* supply with the bench's source resistance
vdd_source vdd_s 0 {vdd}
rdd_source vdd_s vdd 0.05

* enables at VDD level through 1 kohm
ven en_s 0 {vdd}
ren en_s en 1k
venb enb_s 0 0
renb enb_s enb 1k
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

* pump clock as the level shifter gives it, 1 MHz 50 %, phase 2 while CLKP is high
vclkp clkp_s 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclkp clkp_s clkp 1k
vclkpb clkpb_s 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
rclkpb clkpb_s clkpb 1k

iib vdd ib 5u
vref_source vref_s 0 1.222
rref vref_s vref 1k
vea_source vea_s 0 {vea_run}
rea vea_s vea 100k

* flying and output capacitors; VOUT held through 1 ohm, which the pump's edges can't upset
cfly cfp cfly_esr 100n
rfly_esr cfly_esr cfn 0.05
cout vout cout_esr 470n
rout_esr cout_esr 0 0.02
vout_hold vout_h 0 4.75
rout_hold vout_h vout 1

xpump vdd 0 en enb clkp clkpb pre preb cfp cfn vout mtg vwell ph2 ph2b opal_pump_stage
* the sink's sense node at 20 mA, through copies of RS and its return metal
isense 0 sense dc 20m
rsense sense sense_b sky130_fd_pr__res_generic_m1 w=12 l=484
rsense_return sense_b 0 sky130_fd_pr__res_generic_m4 w=20 l=120
* over-voltage tap of the divider at VOUT = 4.75 V, 2 % under VREF
vov_source vov_s 0 1.198
rov vov_s vov 1k
xgate vdd 0 en enb ib vref vea soft softb ledff ledffb pre preb cfp vout mtg vwell ph2 ph2b sense vov vfl opal_gate_drive

* start in phase 1 with the flying capacitor charged and the well at its phase-2 level
.ic v(vout)=4.75 v(cfp)={vdd} v(cfn)=0 v(xpump.la)=0 v(xpump.lb)={vdd} v(xpump.fl)=0 v(xpump.lai)={vdd} v(vwell)={2*vdd - 0.1} v(mtg)={2*vdd - 0.1}

.options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 itl4=50
.control
set num_threads=1
tran 2n 17u 0 5n
meas tran i_out avg i(vout_hold) from=11.5u to=16.5u
meas tran i_out_early avg i(vout_hold) from=6.5u to=11.5u
echo "i_out = $&i_out"
echo "i_out_early = $&i_out_early"
.endc
.end
