opal-pump power stage and gate drive check
* hold = 1 keeps the pump in phase 2 statically (CLKP high, flying capacitor replaced by a source)
* for the MT current sweep and the open-loop .ac; hold = 0 runs the transient.
.param hold = 1
.param vea0 = 0.65
.param vfly = {vdd - 0.05}

* Transient events
.param t_en = 11u
.param t_pre = 12u
.param t_step = 85u
.param t_off = 100u
.param t_re = 150u
.param t_end = 260u

* Supply, 10 us ramp from 0
Vdd vdd_s 0 PWL(0 {vdd*hold} 10u {vdd})
Rdd vdd_s vdd 0.05

* Sequencer stand-in: PRE until VOUT first reaches 2.4 V, SOFT until it first reaches 4.6075 V.
* EN rises again at t_re with VOUT still above 2.4 V, so PRE is skipped and SOFT runs until PG.
Ven en_u 0 PWL(0 {hold} {t_en} {hold} {t_en+5n} 1 {t_off} 1 {t_off+5n} {hold} {t_re} {hold} {t_re+5n} 1)
Bpok 0 pokl I = 1u*(v(vout) > 2.4)*(time > {t_pre})*max(1 - v(pokl), 0)
Cpok pokl 0 1p
Rpok pokl 0 1e12
Bpg 0 pgl I = 1u*(v(vout) > 4.6075)*(v(pokl) > 0.5)*max(1 - v(pgl), 0)
Cpg pgl 0 1p
Rpg pgl 0 1e12
Bpg2 0 pg2l I = 1u*(v(vout) > 4.6075)*(time > {t_re})*max(1 - v(pg2l), 0)
Cpg2 pg2l 0 1p
Rpg2 pg2l 0 1e12
Vck ck 0 PULSE(0 1 0 5n 5n 495n 1u)
* the pump clock starts on a rising edge after precharge, as the sequencer does
Brun 0 runl I = 100u*(v(pokl) > 0.5)*(v(ck) < 0.5)*max(1 - v(runl), 0)
Crun runl 0 1p
Rrun runl 0 1e12

* Control pins, each through 1 kohm into 2 pF
Ben en_s 0 V = v(vdd_s)*v(en_u)
Benb enb_s 0 V = v(vdd_s)*(1 - v(en_u))
Bpre pre_s 0 V = (1-{hold})*v(vdd_s)*v(en_u)*(time > {t_pre})*(v(pokl) < 0.5)
Bpreb preb_s 0 V = v(vdd_s) - v(pre_s)
Bclkp clkp_s 0 V = v(vdd_s)*({hold} + (1-{hold})*v(en_u)*(v(runl) > 0.5)*v(ck))
Bclkpb clkpb_s 0 V = v(vdd_s) - v(clkp_s)
Bsoft soft_s 0 V = (1-{hold})*v(vdd_s)*v(en_u)*(v(pokl) > 0.5)*((v(pgl) < 0.5) + (time > {t_re})*(v(pg2l) < 0.5))
Bsoftb softb_s 0 V = v(vdd_s) - v(soft_s)
Bledff ledff_s 0 V = (1-{hold})*v(vdd_s)*v(en_u)*(time > {t_step})*(time < {t_off})
Bledffb ledffb_s 0 V = v(vdd_s) - v(ledff_s)
Ren en_s en 1k
Renb enb_s enb 1k
Rpre pre_s pre 1k
Rpreb preb_s preb 1k
Rclkp clkp_s clkp 1k
Rclkpb clkpb_s clkpb 1k
Rsoft soft_s soft 1k
Rsoftb softb_s softb 1k
Rledff ledff_s ledff 1k
Rledffb ledffb_s ledffb 1k
Cen en 0 2p
Cenb enb 0 2p
Cpre pre 0 2p
Cpreb preb 0 2p
Cclkp clkp 0 2p
Cclkpb clkpb 0 2p
Csoft soft 0 2p
Csoftb softb 0 2p
Cledff ledff 0 2p
Cledffb ledffb 0 2p

* Bias and reference
Iib vdd ib 5u
Vref vref_s 0 1.22
Rref vref_s vref 1k

* VEA: a DC source for the static sweep, in the transient a PI stand-in for the error amplifier
* that closes the loop once soft start ends
Bint 0 nint I = (v(pgl) > 0.5)*(1-{hold})*v(en_u)*2m*(4.75 - v(vout))
Rz nint nc 2.5k
Cint nc 0 4n
Rnc nc n0 1meg
Vn0 n0 0 {vea0}
Veadc eadc 0 {vea0} AC 1
Bea ea_s 0 V = {hold}*v(eadc) + (1-{hold})*min(max(v(nint), 0), v(vdd_s))
Rea ea_s vea 1k

* Flying capacitor; in hold mode a source across it sets the phase-2 charge
Cfly cfp cfly_esr 100n
Rfly_esr cfly_esr cfn 0.05
Vflyh cfph cfn {vfly}
Rflyh cfph cfp {0.05 + (1-hold)*1e12}

* Output capacitor, divider stand-in (200 uA at 4.75 V)
Cout vout cout_esr 470n
Rcout_esr cout_esr 0 0.02
Rdiv vout 0 23.75k
* LED step to 20 mA, then 8 mA with EN low so that VOUT decays in about 150 us instead of 11 ms
Iload vout 0 PWL(0 0 {t_step} 0 {t_step+0.1u} {20m*(1-hold)} {t_off} {20m*(1-hold)} {t_off+0.1u} {8m*(1-hold)})
* hold mode: VOUT held at 4.75 V in DC, free for .ac
Vouth vouth 0 4.75
Louth vouth vouth_l 1k
Routh vouth_l vout {0.01 + (1-hold)*1e12}

Xps vdd 0 en enb clkp clkpb pre preb cfp cfn vout mtg vwell ph2 ph2b opal_pump_stage
Xgd vdd 0 en enb ib vref vea soft softb ledff ledffb pre preb cfp vout mtg vwell ph2 ph2b opal_gate_drive

.ic v(cfp)=0 v(cfn)=0 v(vout)=0 v(pokl)=0 v(pgl)=0 v(pg2l)=0 v(runl)=0

.control
set num_threads=1
save all @r.xps.rmout[i] @r.xps.rm3[i]

* Static phase 2: MT current against VEA with VOUT held at 4.75 V
op
echo "hold_mtg_v = $&v(mtg)"
echo "hold_vwell_v = $&v(vwell)"
echo "hold_fl_v = $&v(xps.fl)"
echo "hold_cfp_v = $&v(cfp)"
let hold_vwell_cfp = v(vwell) - v(cfp)
echo "hold_vwell_minus_cfp_v = $&hold_vwell_cfp"
echo "hold_nh_v = $&v(xgd.nh)"
dc Veadc 0.3 2.4 0.05
let imt = @r.xps.rmout[i]
let k = 0
while k < length(imt)
  let vea_mv = floor(v(eadc)[k]*1000 + 0.5)
  let imt_ma = imt[k]*1000
  echo "imt_ma_vea_$&vea_mv = $&imt_ma"
  let k = k + 1
end
meas dc vea_1ma when @r.xps.rmout[i]=1m rise=1
meas dc vea_20ma when @r.xps.rmout[i]=20m rise=1
meas dc vea_45ma when @r.xps.rmout[i]=45m rise=1
meas dc vea_90ma when @r.xps.rmout[i]=90m rise=1
let mt_gm_ma_v = 1000*0.025/(vea_45ma - vea_20ma)
echo "mt_gm_ma_per_v = $&mt_gm_ma_v"
let ictrl_gm_ma_v = mt_gm_ma_v/200
echo "ictrl_gm_ma_per_v = $&ictrl_gm_ma_v"
let imt_neg = -vecmin(imt)*1000
echo "imt_reverse_max_ma = $&imt_neg"

* MT output resistance at 20 mA
alter Veadc dc = $&vea_20ma
dc Vouth 4.65 4.85 0.2
let imt = @r.xps.rmout[i]
let rout_mt_ohm = 0.2/(imt[0] - imt[1])
echo "rout_mt_20ma_ohm = $&rout_mt_ohm"

* Open loop, VEA to VOUT, MT held in phase 2 at 20 mA
ac dec 20 100 100meg
meas ac vout_100hz_db find vdb(vout) at=100
meas ac f_unity_hz when vdb(vout)=0 fall=1
meas ac ph_unity_deg find vp(vout) when vdb(vout)=0 fall=1
let ph_unity_deg = ph_unity_deg*180/pi
echo "ph_unity_deg = $&ph_unity_deg"

* Transient: VDD ramp, precharge, soft start, loop stand-in, 0 to 20 mA, EN low
alterparam hold = 0
reset
save none
save v(vout) v(cfp) v(cfn) v(mtg) v(vwell) v(vdd) v(vea) v(pokl) v(pgl) v(pg2l) v(en) v(pre) v(soft)
save @r.xps.rmout[i] @r.xps.rm3[i] @rcout_esr[i] i(vdd)
save v(cfp) v(clkp) v(clkpb) v(en) v(enb) v(ib) v(ledffb) v(mtg)
save v(ph2) v(ph2b) v(pre) v(preb) v(softb) v(vdd) v(vea) v(vout)
save v(vref) v(vwell) v(xgd.fa) v(xgd.ffd) v(xgd.ffen) v(xgd.ffenb) v(xgd.fo) v(xgd.fr)
save v(xgd.ftail) v(xgd.hd) v(xgd.hdb) v(xgd.hdl) v(xgd.isum) v(xgd.l1n) v(xgd.l2n) v(xgd.l4n1)
save v(xgd.l4n2) v(xgd.l6p) v(xgd.l8n) v(xgd.l9n) v(xgd.nh) v(xgd.nhc) v(xgd.nhs) v(xgd.nlc)
save v(xgd.nls) v(xgd.npc) v(xgd.nps) v(xgd.orph) v(xgd.orss) v(xgd.pb) v(xgd.phen) v(xgd.phenb)
save v(xgd.pls) v(xgd.plsb) v(xgd.q1) v(xgd.q2) v(xgd.q2b) v(xgd.q4n) v(xgd.qr) v(xgd.ss1)
save v(xgd.ssen) v(xgd.ssenb) v(xgd.vid) v(xgd.vien) v(xgd.vienb) v(xgd.vis) v(xgd.xc) v(xps.a)
save v(xps.ab) v(xps.an0) v(xps.an1) v(xps.bn1) v(xps.cfnp) v(xps.cfpp) v(xps.d1a) v(xps.d1b)
save v(xps.d1c) v(xps.d2a) v(xps.d2b) v(xps.d2c) v(xps.d2d) v(xps.f1) v(xps.f1a) v(xps.f1b)
save v(xps.f1c) v(xps.f1r) v(xps.f2) v(xps.f2a) v(xps.f2b) v(xps.fl) v(xps.hb) v(xps.hba)
save v(xps.hbb) v(xps.ka) v(xps.kb) v(xps.kc) v(xps.kcg) v(xps.kgn) v(xps.la) v(xps.lai)
save v(xps.lb) v(xps.m1g) v(xps.m2g) v(xps.m3d) v(xps.msg) v(xps.mtd) v(xps.p1) v(xps.p1n2)
save v(xps.p2) v(xps.p2n1) v(xps.p2n2) v(xps.pf) v(xps.pf2) v(xps.s3) v(xps.s3b) v(xps.vddp)
save v(xps.vssp) v(xps.w3) v(xps.wpb)
tran 5n 260u 0 5n

* Sequence and currents
meas tran t_pre_ok when v(pokl)=0.5 rise=1
meas tran t_pg when v(pgl)=0.5 rise=1
let t_pre_ok_us = t_pre_ok*1e6
let t_pg_us = t_pg*1e6
echo "t_pre_ok_us = $&t_pre_ok_us"
echo "t_pg_us = $&t_pg_us"
let t_a = 12.5u
let t_b = t_pre_ok - 0.5u
meas tran imt_pre avg @r.xps.rmout[i] from=$&t_a to=$&t_b
meas tran imt_pre_peak max @r.xps.rmout[i] from=$&t_a to=$&t_b
let t_a = t_pre_ok + 2u
let t_b = t_pre_ok + 12u
meas tran imt_ramp avg @r.xps.rmout[i] from=$&t_a to=$&t_b
meas tran imt_ramp_peak max @r.xps.rmout[i] from=$&t_a to=$&t_b
let imt_pre_ma = imt_pre*1000
let imt_pre_peak_ma = imt_pre_peak*1000
let imt_ramp_ma = imt_ramp*1000
let imt_ramp_peak_ma = imt_ramp_peak*1000
echo "imt_pre_ma = $&imt_pre_ma"
echo "imt_pre_peak_ma = $&imt_pre_peak_ma"
echo "imt_ramp_ma = $&imt_ramp_ma"
echo "imt_ramp_peak_ma = $&imt_ramp_peak_ma"

* Steady 0 mA window, then the 20 mA step
meas tran vout_0ma_v avg v(vout) from=75u to=85u
meas tran vout_0ma_a avg v(vout) from=75u to=80u
meas tran vout_0ma_b avg v(vout) from=80u to=85u
meas tran vea_0ma_v avg v(vea) from=75u to=85u
meas tran idd_0ma avg i(vdd) from=75u to=85u
meas tran icout_0ma avg @rcout_esr[i] from=75u to=85u
meas tran vout_20ma_v avg v(vout) from=95u to=100u
meas tran vea_20ma_v avg v(vea) from=95u to=100u
meas tran vout_min_step min v(vout) from=85u to=100u
meas tran q_m3_ph2_edge integ @r.xps.rm3[i] from=79.25u to=79.3u
meas tran q_m3_ph1_edge integ @r.xps.rm3[i] from=79.75u to=79.8u
let iq_ma = -idd_0ma*1000
let icout_ua = icout_0ma*1e6
let vout_drift_mv = (vout_0ma_b - vout_0ma_a)*1000
let droop_mv = (vout_0ma_v - vout_min_step)*1000
let q_m3_ph2_nc = q_m3_ph2_edge*1e9
let q_m3_ph1_nc = q_m3_ph1_edge*1e9
echo "iq_ma = $&iq_ma"
echo "icout_0ma_ua = $&icout_ua"
echo "vout_drift_0ma_mv = $&vout_drift_mv"
echo "droop_mv = $&droop_mv"
echo "q_m3_ph2_edge_nc = $&q_m3_ph2_nc"
echo "q_m3_ph1_edge_nc = $&q_m3_ph1_nc"

* EN low with VOUT charged
let t_a = 100u
meas tran t_vout_4v0 when v(vout)=4.0 fall=1 from=$&t_a
meas tran vwell_at_4v0 find v(vwell) at=$&t_vout_4v0
meas tran vout_off_end_v find v(vout) at=149u
meas tran vwell_off_end_v find v(vwell) at=149u
let off = (time ge t_a)*(time lt 150u)
let off_vout_fwd = vecmax(off*(v(vout) - v(vwell)) - (1 - off)*10)
let off_vdd_fwd = vecmax(off*(v(vdd) - v(vwell)) - (1 - off)*10)
let off_cfp_fwd = vecmax(off*(v(cfp) - v(vwell)) - (1 - off)*10)
let off_vwell_excess = vecmax(off*(v(vwell) - v(vout)) - (1 - off)*10)
echo "off_vout_above_vwell_v = $&off_vout_fwd"
echo "off_vdd_above_vwell_v = $&off_vdd_fwd"
echo "off_cfp_above_vwell_v = $&off_cfp_fwd"
echo "off_vwell_above_vout_max_v = $&off_vwell_excess"
echo "off_vwell_at_vout_4v0 = $&vwell_at_4v0"
echo "off_vout_end_v = $&vout_off_end_v"
echo "off_vwell_end_v = $&vwell_off_end_v"

* Re-enable with VOUT charged
meas tran t_pg2 when v(pg2l)=0.5 rise=1
let t_pg2_us = t_pg2*1e6
echo "t_pg2_us = $&t_pg2_us"
meas tran vout_re_end_v find v(vout) at=259u
echo "vout_re_end_v = $&vout_re_end_v"

define mx(a,b) 0.5*(a+b+abs(a-b))

* Junction forward bias of every PMOS, source and drain to body
let fwd_xps_xm2 = mx(vecmax(v(xps.vddp)-v(vdd)), vecmax(v(xps.cfnp)-v(vdd)))
echo "fwd_xps_xm2_v = $&fwd_xps_xm2"
let fwd_xps_xm3 = mx(vecmax(v(xps.vddp)-v(xps.w3)), vecmax(v(xps.m3d)-v(xps.w3)))
echo "fwd_xps_xm3_v = $&fwd_xps_xm3"
let fwd_xps_xmt = mx(vecmax(v(xps.cfpp)-v(vwell)), vecmax(v(xps.mtd)-v(vwell)))
echo "fwd_xps_xmt_v = $&fwd_xps_xmt"
let fwd_xps_xms1 = vecmax(v(vdd)-v(xps.w3))
echo "fwd_xps_xms1_v = $&fwd_xps_xms1"
let fwd_xps_xms2 = vecmax(v(cfp)-v(xps.w3))
echo "fwd_xps_xms2_v = $&fwd_xps_xms2"
let fwd_xps_xmsb = vecmax(v(xps.msg)-v(vdd))
echo "fwd_xps_xmsb_v = $&fwd_xps_xmsb"
let fwd_xps_xhbap = vecmax(v(xps.hba)-v(vdd))
echo "fwd_xps_xhbap_v = $&fwd_xps_xhbap"
let fwd_xps_xhbbp = vecmax(v(xps.hbb)-v(vdd))
echo "fwd_xps_xhbbp_v = $&fwd_xps_xhbbp"
let fwd_xps_xhbp = vecmax(v(xps.hb)-v(vdd))
echo "fwd_xps_xhbp_v = $&fwd_xps_xhbp"
let fwd_xps_xpb = vecmax(v(xps.wpb)-v(vwell))
echo "fwd_xps_xpb_v = $&fwd_xps_xpb"
let fwd_xps_xla1 = vecmax(v(xps.la)-v(xps.cfpp))
echo "fwd_xps_xla1_v = $&fwd_xps_xla1"
let fwd_xps_xlb1 = vecmax(v(xps.lb)-v(xps.cfpp))
echo "fwd_xps_xlb1_v = $&fwd_xps_xlb1"
let fwd_xps_xkgp1 = vecmax(v(xps.kgn)-v(vdd))
echo "fwd_xps_xkgp1_v = $&fwd_xps_xkgp1"
let fwd_xps_xkgp2 = mx(vecmax(v(xps.kgn)-v(vdd)), vecmax(v(xps.kcg)-v(vdd)))
echo "fwd_xps_xkgp2_v = $&fwd_xps_xkgp2"
let fwd_xps_xi3ap = vecmax(v(xps.lai)-v(xps.cfpp))
echo "fwd_xps_xi3ap_v = $&fwd_xps_xi3ap"
let fwd_xps_xi3bp = vecmax(v(xps.fl)-v(xps.cfpp))
echo "fwd_xps_xi3bp_v = $&fwd_xps_xi3bp"
let fwd_xps_xap0 = vecmax(v(xps.an0)-v(vdd))
echo "fwd_xps_xap0_v = $&fwd_xps_xap0"
let fwd_xps_xap1 = mx(vecmax(v(xps.an0)-v(vdd)), vecmax(v(xps.an1)-v(vdd)))
echo "fwd_xps_xap1_v = $&fwd_xps_xap1"
let fwd_xps_xap2 = mx(vecmax(v(xps.an1)-v(vdd)), vecmax(v(xps.a)-v(vdd)))
echo "fwd_xps_xap2_v = $&fwd_xps_xap2"
let fwd_xps_xbp1 = vecmax(v(xps.ab)-v(vdd))
echo "fwd_xps_xbp1_v = $&fwd_xps_xbp1"
let fwd_xps_xbp2 = vecmax(v(xps.ab)-v(vdd))
echo "fwd_xps_xbp2_v = $&fwd_xps_xbp2"
let fwd_xps_xp1p2 = vecmax(v(xps.p1n2)-v(vdd))
echo "fwd_xps_xp1p2_v = $&fwd_xps_xp1p2"
let fwd_xps_xp1p3 = mx(vecmax(v(xps.p1n2)-v(vdd)), vecmax(v(xps.p1)-v(vdd)))
echo "fwd_xps_xp1p3_v = $&fwd_xps_xp1p3"
let fwd_xps_xp2p1 = vecmax(v(xps.p2n1)-v(vdd))
echo "fwd_xps_xp2p1_v = $&fwd_xps_xp2p1"
let fwd_xps_xp2p2 = mx(vecmax(v(xps.p2n1)-v(vdd)), vecmax(v(xps.p2n2)-v(vdd)))
echo "fwd_xps_xp2p2_v = $&fwd_xps_xp2p2"
let fwd_xps_xp2p3 = mx(vecmax(v(xps.p2n2)-v(vdd)), vecmax(v(xps.p2)-v(vdd)))
echo "fwd_xps_xp2p3_v = $&fwd_xps_xp2p3"
let fwd_xps_xd1ap = vecmax(v(xps.d1a)-v(vdd))
echo "fwd_xps_xd1ap_v = $&fwd_xps_xd1ap"
let fwd_xps_xd1bp = vecmax(v(xps.d1b)-v(vdd))
echo "fwd_xps_xd1bp_v = $&fwd_xps_xd1bp"
let fwd_xps_xd1cp = vecmax(v(xps.d1c)-v(vdd))
echo "fwd_xps_xd1cp_v = $&fwd_xps_xd1cp"
let fwd_xps_xd1dp = vecmax(v(xps.m1g)-v(vdd))
echo "fwd_xps_xd1dp_v = $&fwd_xps_xd1dp"
let fwd_xps_xd2ap = vecmax(v(xps.d2a)-v(vdd))
echo "fwd_xps_xd2ap_v = $&fwd_xps_xd2ap"
let fwd_xps_xd2bp = vecmax(v(xps.d2b)-v(vdd))
echo "fwd_xps_xd2bp_v = $&fwd_xps_xd2bp"
let fwd_xps_xd2cp = vecmax(v(xps.d2c)-v(vdd))
echo "fwd_xps_xd2cp_v = $&fwd_xps_xd2cp"
let fwd_xps_xd2dp = vecmax(v(xps.d2d)-v(vdd))
echo "fwd_xps_xd2dp_v = $&fwd_xps_xd2dp"
let fwd_xps_xd2ep = vecmax(v(xps.m2g)-v(vdd))
echo "fwd_xps_xd2ep_v = $&fwd_xps_xd2ep"
let fwd_xps_xf2ap = vecmax(v(xps.f2a)-v(vdd))
echo "fwd_xps_xf2ap_v = $&fwd_xps_xf2ap"
let fwd_xps_xf2bp = vecmax(v(xps.f2b)-v(vdd))
echo "fwd_xps_xf2bp_v = $&fwd_xps_xf2bp"
let fwd_xps_xf2cp = vecmax(v(xps.f2)-v(vdd))
echo "fwd_xps_xf2cp_v = $&fwd_xps_xf2cp"
let fwd_xps_xs3ap = vecmax(v(xps.s3b)-v(vdd))
echo "fwd_xps_xs3ap_v = $&fwd_xps_xs3ap"
let fwd_xps_xs3bp = vecmax(v(xps.s3)-v(vdd))
echo "fwd_xps_xs3bp_v = $&fwd_xps_xs3bp"
let fwd_xps_xf1ap = vecmax(v(xps.f1a)-v(vdd))
echo "fwd_xps_xf1ap_v = $&fwd_xps_xf1ap"
let fwd_xps_xf1bp = vecmax(v(xps.f1b)-v(vdd))
echo "fwd_xps_xf1bp_v = $&fwd_xps_xf1bp"
let fwd_xps_xf1cp = vecmax(v(xps.f1c)-v(vdd))
echo "fwd_xps_xf1cp_v = $&fwd_xps_xf1cp"
let fwd_xps_xf1dp = vecmax(v(xps.f1)-v(vdd))
echo "fwd_xps_xf1dp_v = $&fwd_xps_xf1dp"
let fwd_xps_xphap = vecmax(v(ph2)-v(vdd))
echo "fwd_xps_xphap_v = $&fwd_xps_xphap"
let fwd_xps_xphbp = vecmax(v(ph2b)-v(vdd))
echo "fwd_xps_xphbp_v = $&fwd_xps_xphbp"
let fwd_xgd_xb2 = vecmax(v(xgd.pb)-v(vdd))
echo "fwd_xgd_xb2_v = $&fwd_xgd_xb2"
let fwd_xgd_xft = vecmax(v(xgd.ftail)-v(vdd))
echo "fwd_xgd_xft_v = $&fwd_xgd_xft"
let fwd_xgd_xfpa = mx(vecmax(v(xgd.ftail)-v(vdd)), vecmax(v(xgd.fa)-v(vdd)))
echo "fwd_xgd_xfpa_v = $&fwd_xgd_xfpa"
let fwd_xgd_xfpb = mx(vecmax(v(xgd.ftail)-v(vdd)), vecmax(v(xgd.fo)-v(vdd)))
echo "fwd_xgd_xfpb_v = $&fwd_xgd_xfpb"
let fwd_xgd_xmr = mx(vecmax(v(cfp)-v(vwell)), vecmax(v(mtg)-v(vwell)))
echo "fwd_xgd_xmr_v = $&fwd_xgd_xmr"
let fwd_xgd_xpu = vecmax(v(mtg)-v(vwell))
echo "fwd_xgd_xpu_v = $&fwd_xgd_xpu"
let fwd_xgd_xmh = vecmax(v(cfp)-v(vwell))
echo "fwd_xgd_xmh_v = $&fwd_xgd_xmh"
let fwd_xgd_xnhu = vecmax(v(xgd.nh)-v(vwell))
echo "fwd_xgd_xnhu_v = $&fwd_xgd_xnhu"
let fwd_xgd_xnhu2 = vecmax(v(xgd.nh)-v(vwell))
echo "fwd_xgd_xnhu2_v = $&fwd_xgd_xnhu2"
let fwd_xgd_xnhd = mx(vecmax(v(cfp)-v(vwell)), vecmax(v(xgd.nh)-v(vwell)))
echo "fwd_xgd_xnhd_v = $&fwd_xgd_xnhd"
let fwd_xgd_xhd1p = vecmax(v(xgd.hdb)-v(vdd))
echo "fwd_xgd_xhd1p_v = $&fwd_xgd_xhd1p"
let fwd_xgd_xhd2p = vecmax(v(xgd.hdl)-v(vdd))
echo "fwd_xgd_xhd2p_v = $&fwd_xgd_xhd2p"
let fwd_xgd_xq1p = vecmax(v(xgd.q1)-v(vdd))
echo "fwd_xgd_xq1p_v = $&fwd_xgd_xq1p"
let fwd_xgd_xq2p = vecmax(v(xgd.q2)-v(vdd))
echo "fwd_xgd_xq2p_v = $&fwd_xgd_xq2p"
let fwd_xgd_xq3p = vecmax(v(xgd.q2b)-v(vdd))
echo "fwd_xgd_xq3p_v = $&fwd_xgd_xq3p"
let fwd_xgd_xq4p1 = vecmax(v(xgd.plsb)-v(vdd))
echo "fwd_xgd_xq4p1_v = $&fwd_xgd_xq4p1"
let fwd_xgd_xq4p2 = vecmax(v(xgd.plsb)-v(vdd))
echo "fwd_xgd_xq4p2_v = $&fwd_xgd_xq4p2"
let fwd_xgd_xq5p = vecmax(v(xgd.pls)-v(vdd))
echo "fwd_xgd_xq5p_v = $&fwd_xgd_xq5p"
let fwd_xgd_xmw2 = vecmax(v(vout)-v(vwell))
echo "fwd_xgd_xmw2_v = $&fwd_xgd_xmw2"
let fwd_xgd_xl1p1 = vecmax(v(xgd.orph)-v(vdd))
echo "fwd_xgd_xl1p1_v = $&fwd_xgd_xl1p1"
let fwd_xgd_xl1p2 = vecmax(v(xgd.orph)-v(vdd))
echo "fwd_xgd_xl1p2_v = $&fwd_xgd_xl1p2"
let fwd_xgd_xl2p1 = vecmax(v(xgd.phenb)-v(vdd))
echo "fwd_xgd_xl2p1_v = $&fwd_xgd_xl2p1"
let fwd_xgd_xl2p2 = vecmax(v(xgd.phenb)-v(vdd))
echo "fwd_xgd_xl2p2_v = $&fwd_xgd_xl2p2"
let fwd_xgd_xl3p = vecmax(v(xgd.phen)-v(vdd))
echo "fwd_xgd_xl3p_v = $&fwd_xgd_xl3p"
let fwd_xgd_xl4p1 = vecmax(v(xgd.vienb)-v(vdd))
echo "fwd_xgd_xl4p1_v = $&fwd_xgd_xl4p1"
let fwd_xgd_xl4p2 = vecmax(v(xgd.vienb)-v(vdd))
echo "fwd_xgd_xl4p2_v = $&fwd_xgd_xl4p2"
let fwd_xgd_xl4p3 = vecmax(v(xgd.vienb)-v(vdd))
echo "fwd_xgd_xl4p3_v = $&fwd_xgd_xl4p3"
let fwd_xgd_xl5p = vecmax(v(xgd.vien)-v(vdd))
echo "fwd_xgd_xl5p_v = $&fwd_xgd_xl5p"
let fwd_xgd_xl6p1 = vecmax(v(xgd.l6p)-v(vdd))
echo "fwd_xgd_xl6p1_v = $&fwd_xgd_xl6p1"
let fwd_xgd_xl6p2 = mx(vecmax(v(xgd.l6p)-v(vdd)), vecmax(v(xgd.ffen)-v(vdd)))
echo "fwd_xgd_xl6p2_v = $&fwd_xgd_xl6p2"
let fwd_xgd_xl7p = vecmax(v(xgd.ffenb)-v(vdd))
echo "fwd_xgd_xl7p_v = $&fwd_xgd_xl7p"
let fwd_xgd_xl8p1 = vecmax(v(xgd.orss)-v(vdd))
echo "fwd_xgd_xl8p1_v = $&fwd_xgd_xl8p1"
let fwd_xgd_xl8p2 = vecmax(v(xgd.orss)-v(vdd))
echo "fwd_xgd_xl8p2_v = $&fwd_xgd_xl8p2"
let fwd_xgd_xl9p1 = vecmax(v(xgd.ssenb)-v(vdd))
echo "fwd_xgd_xl9p1_v = $&fwd_xgd_xl9p1"
let fwd_xgd_xl9p2 = vecmax(v(xgd.ssenb)-v(vdd))
echo "fwd_xgd_xl9p2_v = $&fwd_xgd_xl9p2"
let fwd_xgd_xl10p = vecmax(v(xgd.ssen)-v(vdd))
echo "fwd_xgd_xl10p_v = $&fwd_xgd_xl10p"
let w = -10
set wd = none
foreach dev xps_xm2
+ xps_xm3 xps_xmt xps_xms1 xps_xms2 xps_xmsb xps_xhbap xps_xhbbp xps_xhbp
+ xps_xpb xps_xla1 xps_xlb1 xps_xkgp1 xps_xkgp2 xps_xi3ap xps_xi3bp xps_xap0
+ xps_xap1 xps_xap2 xps_xbp1 xps_xbp2 xps_xp1p2 xps_xp1p3 xps_xp2p1 xps_xp2p2
+ xps_xp2p3 xps_xd1ap xps_xd1bp xps_xd1cp xps_xd1dp xps_xd2ap xps_xd2bp xps_xd2cp
+ xps_xd2dp xps_xd2ep xps_xf2ap xps_xf2bp xps_xf2cp xps_xs3ap xps_xs3bp xps_xf1ap
+ xps_xf1bp xps_xf1cp xps_xf1dp xps_xphap xps_xphbp xgd_xb2 xgd_xft xgd_xfpa
+ xgd_xfpb xgd_xmr xgd_xpu xgd_xmh xgd_xnhu xgd_xnhu2 xgd_xnhd xgd_xhd1p
+ xgd_xhd2p xgd_xq1p xgd_xq2p xgd_xq3p xgd_xq4p1 xgd_xq4p2 xgd_xq5p xgd_xmw2
+ xgd_xl1p1 xgd_xl1p2 xgd_xl2p1 xgd_xl2p2 xgd_xl3p xgd_xl4p1 xgd_xl4p2 xgd_xl4p3
+ xgd_xl5p xgd_xl6p1 xgd_xl6p2 xgd_xl7p xgd_xl8p1 xgd_xl8p2 xgd_xl9p1 xgd_xl9p2
+ xgd_xl10p
  if fwd_$dev > w
    let w = fwd_$dev
    set wd = $dev
  end
end
echo "body_fwd_max_v = $&w"
echo "body_fwd_device: $wd"

* Gate oxide and drain-source voltage of every device
let vg_xps_xm1 = mx(vecmax(abs(v(xps.m1g)-v(xps.vssp))), vecmax(abs(v(xps.m1g)-v(xps.cfnp))))
let vd_xps_xm1 = vecmax(abs(v(xps.cfnp)-v(xps.vssp)))
let vg_xps_xm2 = mx(vecmax(abs(v(xps.m2g)-v(xps.vddp))), vecmax(abs(v(xps.m2g)-v(xps.cfnp))))
let vd_xps_xm2 = vecmax(abs(v(xps.cfnp)-v(xps.vddp)))
let vg_xps_xm3 = mx(vecmax(abs(v(xps.fl)-v(xps.vddp))), vecmax(abs(v(xps.fl)-v(xps.m3d))))
let vd_xps_xm3 = vecmax(abs(v(xps.m3d)-v(xps.vddp)))
let vg_xps_xmt = mx(vecmax(abs(v(mtg)-v(xps.cfpp))), vecmax(abs(v(mtg)-v(xps.mtd))))
let vd_xps_xmt = vecmax(abs(v(xps.mtd)-v(xps.cfpp)))
let vg_xps_xms1 = mx(vecmax(abs(v(xps.fl)-v(vdd))), vecmax(abs(v(xps.fl)-v(xps.w3))))
let vd_xps_xms1 = vecmax(abs(v(xps.w3)-v(vdd)))
let vg_xps_xms2 = mx(vecmax(abs(v(xps.msg)-v(cfp))), vecmax(abs(v(xps.msg)-v(xps.w3))))
let vd_xps_xms2 = vecmax(abs(v(xps.w3)-v(cfp)))
let vg_xps_xmsb = vecmax(abs(v(xps.msg)-v(vdd)))
let vd_xps_xmsb = vecmax(abs(v(xps.msg)-v(vdd)))
let vg_xps_xhbap = mx(vecmax(abs(v(pre)-v(vdd))), vecmax(abs(v(pre)-v(xps.hba))))
let vd_xps_xhbap = vecmax(abs(v(xps.hba)-v(vdd)))
let vg_xps_xhban = mx(vecmax(abs(v(pre)-0)), vecmax(abs(v(pre)-v(xps.hba))))
let vd_xps_xhban = vecmax(abs(v(xps.hba)-0))
let vg_xps_xhbbp = mx(vecmax(abs(v(xps.hba)-v(vdd))), vecmax(abs(v(xps.hba)-v(xps.hbb))))
let vd_xps_xhbbp = vecmax(abs(v(xps.hbb)-v(vdd)))
let vg_xps_xhbbn = mx(vecmax(abs(v(xps.hba)-0)), vecmax(abs(v(xps.hba)-v(xps.hbb))))
let vd_xps_xhbbn = vecmax(abs(v(xps.hbb)-0))
let vg_xps_xhbp = mx(vecmax(abs(v(xps.hbb)-v(vdd))), vecmax(abs(v(xps.hbb)-v(xps.hb))))
let vd_xps_xhbp = vecmax(abs(v(xps.hb)-v(vdd)))
let vg_xps_xhbn = mx(vecmax(abs(v(xps.hbb)-0)), vecmax(abs(v(xps.hbb)-v(xps.hb))))
let vd_xps_xhbn = vecmax(abs(v(xps.hb)-0))
let vg_xps_xpb = mx(vecmax(abs(v(vout)-v(vwell))), vecmax(abs(v(vout)-v(xps.wpb))))
let vd_xps_xpb = vecmax(abs(v(xps.wpb)-v(vwell)))
let vg_xps_xla1 = mx(vecmax(abs(v(xps.lb)-v(xps.cfpp))), vecmax(abs(v(xps.lb)-v(xps.la))))
let vd_xps_xla1 = vecmax(abs(v(xps.la)-v(xps.cfpp)))
let vg_xps_xla2 = mx(vecmax(abs(v(xps.lb)-v(xps.cfnp))), vecmax(abs(v(xps.lb)-v(xps.la))))
let vd_xps_xla2 = vecmax(abs(v(xps.la)-v(xps.cfnp)))
let vg_xps_xlb1 = mx(vecmax(abs(v(xps.la)-v(xps.cfpp))), vecmax(abs(v(xps.la)-v(xps.lb))))
let vd_xps_xlb1 = vecmax(abs(v(xps.lb)-v(xps.cfpp)))
let vg_xps_xlb2 = mx(vecmax(abs(v(xps.la)-v(xps.cfnp))), vecmax(abs(v(xps.la)-v(xps.lb))))
let vd_xps_xlb2 = vecmax(abs(v(xps.lb)-v(xps.cfnp)))
let vg_xps_xka1 = mx(vecmax(abs(v(vdd)-v(xps.ka))), vecmax(abs(v(vdd)-v(xps.la))))
let vd_xps_xka1 = vecmax(abs(v(xps.la)-v(xps.ka)))
let vg_xps_xka2 = mx(vecmax(abs(v(xps.s3)-0)), vecmax(abs(v(xps.s3)-v(xps.ka))))
let vd_xps_xka2 = vecmax(abs(v(xps.ka)-0))
let vg_xps_xkb1 = mx(vecmax(abs(v(vdd)-v(xps.kb))), vecmax(abs(v(vdd)-v(xps.lb))))
let vd_xps_xkb1 = vecmax(abs(v(xps.lb)-v(xps.kb)))
let vg_xps_xkb2 = mx(vecmax(abs(v(xps.s3b)-0)), vecmax(abs(v(xps.s3b)-v(xps.kb))))
let vd_xps_xkb2 = vecmax(abs(v(xps.kb)-0))
let vg_xps_xkc1 = mx(vecmax(abs(v(vdd)-v(xps.kc))), vecmax(abs(v(vdd)-v(xps.lb))))
let vd_xps_xkc1 = vecmax(abs(v(xps.lb)-v(xps.kc)))
let vg_xps_xkc2 = mx(vecmax(abs(v(xps.kcg)-0)), vecmax(abs(v(xps.kcg)-v(xps.kc))))
let vd_xps_xkc2 = vecmax(abs(v(xps.kc)-0))
let vg_xps_xkgp1 = mx(vecmax(abs(v(xps.f1c)-v(vdd))), vecmax(abs(v(xps.f1c)-v(xps.kgn))))
let vd_xps_xkgp1 = vecmax(abs(v(xps.kgn)-v(vdd)))
let vg_xps_xkgp2 = mx(vecmax(abs(v(xps.s3)-v(xps.kgn))), vecmax(abs(v(xps.s3)-v(xps.kcg))))
let vd_xps_xkgp2 = vecmax(abs(v(xps.kcg)-v(xps.kgn)))
let vg_xps_xkgn1 = mx(vecmax(abs(v(xps.s3)-0)), vecmax(abs(v(xps.s3)-v(xps.kcg))))
let vd_xps_xkgn1 = vecmax(abs(v(xps.kcg)-0))
let vg_xps_xkgn2 = mx(vecmax(abs(v(xps.f1c)-0)), vecmax(abs(v(xps.f1c)-v(xps.kcg))))
let vd_xps_xkgn2 = vecmax(abs(v(xps.kcg)-0))
let vg_xps_xi3ap = mx(vecmax(abs(v(xps.la)-v(xps.cfpp))), vecmax(abs(v(xps.la)-v(xps.lai))))
let vd_xps_xi3ap = vecmax(abs(v(xps.lai)-v(xps.cfpp)))
let vg_xps_xi3an = mx(vecmax(abs(v(xps.la)-v(xps.cfnp))), vecmax(abs(v(xps.la)-v(xps.lai))))
let vd_xps_xi3an = vecmax(abs(v(xps.lai)-v(xps.cfnp)))
let vg_xps_xi3bp = mx(vecmax(abs(v(xps.lai)-v(xps.cfpp))), vecmax(abs(v(xps.lai)-v(xps.fl))))
let vd_xps_xi3bp = vecmax(abs(v(xps.fl)-v(xps.cfpp)))
let vg_xps_xi3bn = mx(vecmax(abs(v(xps.lai)-v(xps.cfnp))), vecmax(abs(v(xps.lai)-v(xps.fl))))
let vd_xps_xi3bn = vecmax(abs(v(xps.fl)-v(xps.cfnp)))
let vg_xps_xpf1 = mx(vecmax(abs(v(vdd)-v(xps.pf))), vecmax(abs(v(vdd)-v(xps.fl))))
let vd_xps_xpf1 = vecmax(abs(v(xps.fl)-v(xps.pf)))
let vg_xps_xpf2 = mx(vecmax(abs(v(pre)-v(xps.pf2))), vecmax(abs(v(pre)-v(xps.pf))))
let vd_xps_xpf2 = vecmax(abs(v(xps.pf)-v(xps.pf2)))
let vg_xps_xpf4 = mx(vecmax(abs(v(enb)-v(xps.pf2))), vecmax(abs(v(enb)-v(xps.pf))))
let vd_xps_xpf4 = vecmax(abs(v(xps.pf)-v(xps.pf2)))
let vg_xps_xpf3 = mx(vecmax(abs(v(xps.s3)-0)), vecmax(abs(v(xps.s3)-v(xps.pf2))))
let vd_xps_xpf3 = vecmax(abs(v(xps.pf2)-0))
let vg_xps_xap0 = mx(vecmax(abs(v(enb)-v(vdd))), vecmax(abs(v(enb)-v(xps.an0))))
let vd_xps_xap0 = vecmax(abs(v(xps.an0)-v(vdd)))
let vg_xps_xap1 = mx(vecmax(abs(v(clkpb)-v(xps.an0))), vecmax(abs(v(clkpb)-v(xps.an1))))
let vd_xps_xap1 = vecmax(abs(v(xps.an1)-v(xps.an0)))
let vg_xps_xap2 = mx(vecmax(abs(v(pre)-v(xps.an1))), vecmax(abs(v(pre)-v(xps.a))))
let vd_xps_xap2 = vecmax(abs(v(xps.a)-v(xps.an1)))
let vg_xps_xan0 = mx(vecmax(abs(v(enb)-0)), vecmax(abs(v(enb)-v(xps.a))))
let vd_xps_xan0 = vecmax(abs(v(xps.a)-0))
let vg_xps_xan1 = mx(vecmax(abs(v(clkpb)-0)), vecmax(abs(v(clkpb)-v(xps.a))))
let vd_xps_xan1 = vecmax(abs(v(xps.a)-0))
let vg_xps_xan2 = mx(vecmax(abs(v(pre)-0)), vecmax(abs(v(pre)-v(xps.a))))
let vd_xps_xan2 = vecmax(abs(v(xps.a)-0))
let vg_xps_xbp1 = mx(vecmax(abs(v(clkp)-v(vdd))), vecmax(abs(v(clkp)-v(xps.ab))))
let vd_xps_xbp1 = vecmax(abs(v(xps.ab)-v(vdd)))
let vg_xps_xbp2 = mx(vecmax(abs(v(preb)-v(vdd))), vecmax(abs(v(preb)-v(xps.ab))))
let vd_xps_xbp2 = vecmax(abs(v(xps.ab)-v(vdd)))
let vg_xps_xbn1 = mx(vecmax(abs(v(clkp)-v(xps.bn1))), vecmax(abs(v(clkp)-v(xps.ab))))
let vd_xps_xbn1 = vecmax(abs(v(xps.ab)-v(xps.bn1)))
let vg_xps_xbn2 = mx(vecmax(abs(v(preb)-0)), vecmax(abs(v(preb)-v(xps.bn1))))
let vd_xps_xbn2 = vecmax(abs(v(xps.bn1)-0))
let vg_xps_xp1p2 = mx(vecmax(abs(v(xps.a)-v(vdd))), vecmax(abs(v(xps.a)-v(xps.p1n2))))
let vd_xps_xp1p2 = vecmax(abs(v(xps.p1n2)-v(vdd)))
let vg_xps_xp1p3 = mx(vecmax(abs(v(xps.f2)-v(xps.p1n2))), vecmax(abs(v(xps.f2)-v(xps.p1))))
let vd_xps_xp1p3 = vecmax(abs(v(xps.p1)-v(xps.p1n2)))
let vg_xps_xp1n2 = mx(vecmax(abs(v(xps.a)-0)), vecmax(abs(v(xps.a)-v(xps.p1))))
let vd_xps_xp1n2 = vecmax(abs(v(xps.p1)-0))
let vg_xps_xp1n3 = mx(vecmax(abs(v(xps.f2)-0)), vecmax(abs(v(xps.f2)-v(xps.p1))))
let vd_xps_xp1n3 = vecmax(abs(v(xps.p1)-0))
let vg_xps_xp2p1 = mx(vecmax(abs(v(xps.ab)-v(vdd))), vecmax(abs(v(xps.ab)-v(xps.p2n1))))
let vd_xps_xp2p1 = vecmax(abs(v(xps.p2n1)-v(vdd)))
let vg_xps_xp2p2 = mx(vecmax(abs(v(enb)-v(xps.p2n1))), vecmax(abs(v(enb)-v(xps.p2n2))))
let vd_xps_xp2p2 = vecmax(abs(v(xps.p2n2)-v(xps.p2n1)))
let vg_xps_xp2p3 = mx(vecmax(abs(v(xps.f1)-v(xps.p2n2))), vecmax(abs(v(xps.f1)-v(xps.p2))))
let vd_xps_xp2p3 = vecmax(abs(v(xps.p2)-v(xps.p2n2)))
let vg_xps_xp2n1 = mx(vecmax(abs(v(xps.ab)-0)), vecmax(abs(v(xps.ab)-v(xps.p2))))
let vd_xps_xp2n1 = vecmax(abs(v(xps.p2)-0))
let vg_xps_xp2n2 = mx(vecmax(abs(v(enb)-0)), vecmax(abs(v(enb)-v(xps.p2))))
let vd_xps_xp2n2 = vecmax(abs(v(xps.p2)-0))
let vg_xps_xp2n3 = mx(vecmax(abs(v(xps.f1)-0)), vecmax(abs(v(xps.f1)-v(xps.p2))))
let vd_xps_xp2n3 = vecmax(abs(v(xps.p2)-0))
let vg_xps_xd1ap = mx(vecmax(abs(v(xps.p1)-v(vdd))), vecmax(abs(v(xps.p1)-v(xps.d1a))))
let vd_xps_xd1ap = vecmax(abs(v(xps.d1a)-v(vdd)))
let vg_xps_xd1an = mx(vecmax(abs(v(xps.p1)-0)), vecmax(abs(v(xps.p1)-v(xps.d1a))))
let vd_xps_xd1an = vecmax(abs(v(xps.d1a)-0))
let vg_xps_xd1bp = mx(vecmax(abs(v(xps.d1a)-v(vdd))), vecmax(abs(v(xps.d1a)-v(xps.d1b))))
let vd_xps_xd1bp = vecmax(abs(v(xps.d1b)-v(vdd)))
let vg_xps_xd1bn = mx(vecmax(abs(v(xps.d1a)-0)), vecmax(abs(v(xps.d1a)-v(xps.d1b))))
let vd_xps_xd1bn = vecmax(abs(v(xps.d1b)-0))
let vg_xps_xd1cp = mx(vecmax(abs(v(xps.d1b)-v(vdd))), vecmax(abs(v(xps.d1b)-v(xps.d1c))))
let vd_xps_xd1cp = vecmax(abs(v(xps.d1c)-v(vdd)))
let vg_xps_xd1cn = mx(vecmax(abs(v(xps.d1b)-0)), vecmax(abs(v(xps.d1b)-v(xps.d1c))))
let vd_xps_xd1cn = vecmax(abs(v(xps.d1c)-0))
let vg_xps_xd1dp = mx(vecmax(abs(v(xps.d1c)-v(vdd))), vecmax(abs(v(xps.d1c)-v(xps.m1g))))
let vd_xps_xd1dp = vecmax(abs(v(xps.m1g)-v(vdd)))
let vg_xps_xd1dn = mx(vecmax(abs(v(xps.d1c)-0)), vecmax(abs(v(xps.d1c)-v(xps.m1g))))
let vd_xps_xd1dn = vecmax(abs(v(xps.m1g)-0))
let vg_xps_xd2ap = mx(vecmax(abs(v(xps.p2)-v(vdd))), vecmax(abs(v(xps.p2)-v(xps.d2a))))
let vd_xps_xd2ap = vecmax(abs(v(xps.d2a)-v(vdd)))
let vg_xps_xd2an = mx(vecmax(abs(v(xps.p2)-0)), vecmax(abs(v(xps.p2)-v(xps.d2a))))
let vd_xps_xd2an = vecmax(abs(v(xps.d2a)-0))
let vg_xps_xd2bp = mx(vecmax(abs(v(xps.d2a)-v(vdd))), vecmax(abs(v(xps.d2a)-v(xps.d2b))))
let vd_xps_xd2bp = vecmax(abs(v(xps.d2b)-v(vdd)))
let vg_xps_xd2bn = mx(vecmax(abs(v(xps.d2a)-0)), vecmax(abs(v(xps.d2a)-v(xps.d2b))))
let vd_xps_xd2bn = vecmax(abs(v(xps.d2b)-0))
let vg_xps_xd2cp = mx(vecmax(abs(v(xps.d2b)-v(vdd))), vecmax(abs(v(xps.d2b)-v(xps.d2c))))
let vd_xps_xd2cp = vecmax(abs(v(xps.d2c)-v(vdd)))
let vg_xps_xd2cn = mx(vecmax(abs(v(xps.d2b)-0)), vecmax(abs(v(xps.d2b)-v(xps.d2c))))
let vd_xps_xd2cn = vecmax(abs(v(xps.d2c)-0))
let vg_xps_xd2dp = mx(vecmax(abs(v(xps.d2c)-v(vdd))), vecmax(abs(v(xps.d2c)-v(xps.d2d))))
let vd_xps_xd2dp = vecmax(abs(v(xps.d2d)-v(vdd)))
let vg_xps_xd2dn = mx(vecmax(abs(v(xps.d2c)-0)), vecmax(abs(v(xps.d2c)-v(xps.d2d))))
let vd_xps_xd2dn = vecmax(abs(v(xps.d2d)-0))
let vg_xps_xd2ep = mx(vecmax(abs(v(xps.d2d)-v(vdd))), vecmax(abs(v(xps.d2d)-v(xps.m2g))))
let vd_xps_xd2ep = vecmax(abs(v(xps.m2g)-v(vdd)))
let vg_xps_xd2en = mx(vecmax(abs(v(xps.d2d)-0)), vecmax(abs(v(xps.d2d)-v(xps.m2g))))
let vd_xps_xd2en = vecmax(abs(v(xps.m2g)-0))
let vg_xps_xf2ap = mx(vecmax(abs(v(xps.m2g)-v(vdd))), vecmax(abs(v(xps.m2g)-v(xps.f2a))))
let vd_xps_xf2ap = vecmax(abs(v(xps.f2a)-v(vdd)))
let vg_xps_xf2an = mx(vecmax(abs(v(xps.m2g)-0)), vecmax(abs(v(xps.m2g)-v(xps.f2a))))
let vd_xps_xf2an = vecmax(abs(v(xps.f2a)-0))
let vg_xps_xf2bp = mx(vecmax(abs(v(xps.f2a)-v(vdd))), vecmax(abs(v(xps.f2a)-v(xps.f2b))))
let vd_xps_xf2bp = vecmax(abs(v(xps.f2b)-v(vdd)))
let vg_xps_xf2bn = mx(vecmax(abs(v(xps.f2a)-0)), vecmax(abs(v(xps.f2a)-v(xps.f2b))))
let vd_xps_xf2bn = vecmax(abs(v(xps.f2b)-0))
let vg_xps_xf2cp = mx(vecmax(abs(v(xps.f2b)-v(vdd))), vecmax(abs(v(xps.f2b)-v(xps.f2))))
let vd_xps_xf2cp = vecmax(abs(v(xps.f2)-v(vdd)))
let vg_xps_xf2cn = mx(vecmax(abs(v(xps.f2b)-0)), vecmax(abs(v(xps.f2b)-v(xps.f2))))
let vd_xps_xf2cn = vecmax(abs(v(xps.f2)-0))
let vg_xps_xs3ap = mx(vecmax(abs(v(xps.m1g)-v(vdd))), vecmax(abs(v(xps.m1g)-v(xps.s3b))))
let vd_xps_xs3ap = vecmax(abs(v(xps.s3b)-v(vdd)))
let vg_xps_xs3an = mx(vecmax(abs(v(xps.m1g)-0)), vecmax(abs(v(xps.m1g)-v(xps.s3b))))
let vd_xps_xs3an = vecmax(abs(v(xps.s3b)-0))
let vg_xps_xs3bp = mx(vecmax(abs(v(xps.s3b)-v(vdd))), vecmax(abs(v(xps.s3b)-v(xps.s3))))
let vd_xps_xs3bp = vecmax(abs(v(xps.s3)-v(vdd)))
let vg_xps_xs3bn = mx(vecmax(abs(v(xps.s3b)-0)), vecmax(abs(v(xps.s3b)-v(xps.s3))))
let vd_xps_xs3bn = vecmax(abs(v(xps.s3)-0))
let vg_xps_xf1ap = mx(vecmax(abs(v(xps.s3)-v(vdd))), vecmax(abs(v(xps.s3)-v(xps.f1a))))
let vd_xps_xf1ap = vecmax(abs(v(xps.f1a)-v(vdd)))
let vg_xps_xf1an = mx(vecmax(abs(v(xps.s3)-0)), vecmax(abs(v(xps.s3)-v(xps.f1a))))
let vd_xps_xf1an = vecmax(abs(v(xps.f1a)-0))
let vg_xps_xf1bp = mx(vecmax(abs(v(xps.f1r)-v(vdd))), vecmax(abs(v(xps.f1r)-v(xps.f1b))))
let vd_xps_xf1bp = vecmax(abs(v(xps.f1b)-v(vdd)))
let vg_xps_xf1bn = mx(vecmax(abs(v(xps.f1r)-0)), vecmax(abs(v(xps.f1r)-v(xps.f1b))))
let vd_xps_xf1bn = vecmax(abs(v(xps.f1b)-0))
let vg_xps_xf1cp = mx(vecmax(abs(v(xps.f1b)-v(vdd))), vecmax(abs(v(xps.f1b)-v(xps.f1c))))
let vd_xps_xf1cp = vecmax(abs(v(xps.f1c)-v(vdd)))
let vg_xps_xf1cn = mx(vecmax(abs(v(xps.f1b)-0)), vecmax(abs(v(xps.f1b)-v(xps.f1c))))
let vd_xps_xf1cn = vecmax(abs(v(xps.f1c)-0))
let vg_xps_xf1dp = mx(vecmax(abs(v(xps.f1c)-v(vdd))), vecmax(abs(v(xps.f1c)-v(xps.f1))))
let vd_xps_xf1dp = vecmax(abs(v(xps.f1)-v(vdd)))
let vg_xps_xf1dn = mx(vecmax(abs(v(xps.f1c)-0)), vecmax(abs(v(xps.f1c)-v(xps.f1))))
let vd_xps_xf1dn = vecmax(abs(v(xps.f1)-0))
let vg_xps_xphap = mx(vecmax(abs(v(xps.m2g)-v(vdd))), vecmax(abs(v(xps.m2g)-v(ph2))))
let vd_xps_xphap = vecmax(abs(v(ph2)-v(vdd)))
let vg_xps_xphan = mx(vecmax(abs(v(xps.m2g)-0)), vecmax(abs(v(xps.m2g)-v(ph2))))
let vd_xps_xphan = vecmax(abs(v(ph2)-0))
let vg_xps_xphbp = mx(vecmax(abs(v(ph2)-v(vdd))), vecmax(abs(v(ph2)-v(ph2b))))
let vd_xps_xphbp = vecmax(abs(v(ph2b)-v(vdd)))
let vg_xps_xphbn = mx(vecmax(abs(v(ph2)-0)), vecmax(abs(v(ph2)-v(ph2b))))
let vd_xps_xphbn = vecmax(abs(v(ph2b)-0))
let vg_xgd_xb0 = vecmax(abs(v(ib)-0))
let vd_xgd_xb0 = vecmax(abs(v(ib)-0))
let vg_xgd_xb1 = mx(vecmax(abs(v(ib)-0)), vecmax(abs(v(ib)-v(xgd.pb))))
let vd_xgd_xb1 = vecmax(abs(v(xgd.pb)-0))
let vg_xgd_xb2 = vecmax(abs(v(xgd.pb)-v(vdd)))
let vd_xgd_xb2 = vecmax(abs(v(xgd.pb)-v(vdd)))
let vg_xgd_xss = mx(vecmax(abs(v(ib)-0)), vecmax(abs(v(ib)-v(xgd.ss1))))
let vd_xgd_xss = vecmax(abs(v(xgd.ss1)-0))
let vg_xgd_xssw = mx(vecmax(abs(v(xgd.ssen)-v(xgd.ss1))), vecmax(abs(v(xgd.ssen)-v(xgd.isum))))
let vd_xgd_xssw = vecmax(abs(v(xgd.isum)-v(xgd.ss1)))
let vg_xgd_xvi = mx(vecmax(abs(v(vea)-v(xgd.vis))), vecmax(abs(v(vea)-v(xgd.vid))))
let vd_xgd_xvi = vecmax(abs(v(xgd.vid)-v(xgd.vis)))
let vg_xgd_xvs1 = mx(vecmax(abs(v(xgd.vien)-v(xgd.vid))), vecmax(abs(v(xgd.vien)-v(xgd.isum))))
let vd_xgd_xvs1 = vecmax(abs(v(xgd.isum)-v(xgd.vid)))
let vg_xgd_xvs2 = mx(vecmax(abs(v(xgd.vienb)-v(xgd.vid))), vecmax(abs(v(xgd.vienb)-v(vdd))))
let vd_xgd_xvs2 = vecmax(abs(v(vdd)-v(xgd.vid)))
let vg_xgd_xft = mx(vecmax(abs(v(xgd.pb)-v(vdd))), vecmax(abs(v(xgd.pb)-v(xgd.ftail))))
let vd_xgd_xft = vecmax(abs(v(xgd.ftail)-v(vdd)))
let vg_xgd_xfpa = mx(vecmax(abs(v(vref)-v(xgd.ftail))), vecmax(abs(v(vref)-v(xgd.fa))))
let vd_xgd_xfpa = vecmax(abs(v(xgd.fa)-v(xgd.ftail)))
let vg_xgd_xfpb = mx(vecmax(abs(v(xgd.fr)-v(xgd.ftail))), vecmax(abs(v(xgd.fr)-v(xgd.fo))))
let vd_xgd_xfpb = vecmax(abs(v(xgd.fo)-v(xgd.ftail)))
let vg_xgd_xfna = vecmax(abs(v(xgd.fa)-0))
let vd_xgd_xfna = vecmax(abs(v(xgd.fa)-0))
let vg_xgd_xfnb = mx(vecmax(abs(v(xgd.fa)-0)), vecmax(abs(v(xgd.fa)-v(xgd.fo))))
let vd_xgd_xfnb = vecmax(abs(v(xgd.fo)-0))
let vg_xgd_xff = mx(vecmax(abs(v(xgd.fo)-v(xgd.fr))), vecmax(abs(v(xgd.fo)-v(xgd.ffd))))
let vd_xgd_xff = vecmax(abs(v(xgd.ffd)-v(xgd.fr)))
let vg_xgd_xfs1 = mx(vecmax(abs(v(xgd.ffen)-v(xgd.ffd))), vecmax(abs(v(xgd.ffen)-v(xgd.isum))))
let vd_xgd_xfs1 = vecmax(abs(v(xgd.isum)-v(xgd.ffd)))
let vg_xgd_xfs2 = mx(vecmax(abs(v(xgd.ffenb)-v(xgd.ffd))), vecmax(abs(v(xgd.ffenb)-v(vdd))))
let vd_xgd_xfs2 = vecmax(abs(v(vdd)-v(xgd.ffd)))
let vg_xgd_xpe1 = mx(vecmax(abs(v(xgd.phen)-v(xgd.isum))), vecmax(abs(v(xgd.phen)-v(xgd.xc))))
let vd_xgd_xpe1 = vecmax(abs(v(xgd.xc)-v(xgd.isum)))
let vg_xgd_xpe2 = mx(vecmax(abs(v(xgd.phenb)-v(xgd.isum))), vecmax(abs(v(xgd.phenb)-v(vdd))))
let vd_xgd_xpe2 = vecmax(abs(v(vdd)-v(xgd.isum)))
let vg_xgd_xcas = mx(vecmax(abs(v(vdd)-v(xgd.xc))), vecmax(abs(v(vdd)-v(mtg))))
let vd_xgd_xcas = vecmax(abs(v(mtg)-v(xgd.xc)))
let vg_xgd_xmr = vecmax(abs(v(mtg)-v(cfp)))
let vd_xgd_xmr = vecmax(abs(v(mtg)-v(cfp)))
let vg_xgd_xpu = mx(vecmax(abs(v(cfp)-v(vwell))), vecmax(abs(v(cfp)-v(mtg))))
let vd_xgd_xpu = vecmax(abs(v(mtg)-v(vwell)))
let vg_xgd_xmh = mx(vecmax(abs(v(xgd.nh)-v(cfp))), vecmax(abs(v(xgd.nh)-v(vwell))))
let vd_xgd_xmh = vecmax(abs(v(vwell)-v(cfp)))
let vg_xgd_xnhu = mx(vecmax(abs(v(cfp)-v(vwell))), vecmax(abs(v(cfp)-v(xgd.nh))))
let vd_xgd_xnhu = vecmax(abs(v(xgd.nh)-v(vwell)))
let vg_xgd_xnhu2 = mx(vecmax(abs(v(vdd)-v(vwell))), vecmax(abs(v(vdd)-v(xgd.nh))))
let vd_xgd_xnhu2 = vecmax(abs(v(xgd.nh)-v(vwell)))
let vg_xgd_xnhd = vecmax(abs(v(xgd.nh)-v(cfp)))
let vd_xgd_xnhd = vecmax(abs(v(xgd.nh)-v(cfp)))
let vg_xgd_xnhc = mx(vecmax(abs(v(vdd)-v(xgd.nhc))), vecmax(abs(v(vdd)-v(xgd.nh))))
let vd_xgd_xnhc = vecmax(abs(v(xgd.nh)-v(xgd.nhc)))
let vg_xgd_xnhs = mx(vecmax(abs(v(pre)-v(xgd.nhs))), vecmax(abs(v(pre)-v(xgd.nhc))))
let vd_xgd_xnhs = vecmax(abs(v(xgd.nhc)-v(xgd.nhs)))
let vg_xgd_xnhi = mx(vecmax(abs(v(ib)-0)), vecmax(abs(v(ib)-v(xgd.nhs))))
let vd_xgd_xnhi = vecmax(abs(v(xgd.nhs)-0))
let vg_xgd_xnpc = mx(vecmax(abs(v(vdd)-v(xgd.npc))), vecmax(abs(v(vdd)-v(xgd.nh))))
let vd_xgd_xnpc = vecmax(abs(v(xgd.nh)-v(xgd.npc)))
let vg_xgd_xnps = mx(vecmax(abs(v(xgd.pls)-v(xgd.nps))), vecmax(abs(v(xgd.pls)-v(xgd.npc))))
let vd_xgd_xnps = vecmax(abs(v(xgd.npc)-v(xgd.nps)))
let vg_xgd_xnpi = mx(vecmax(abs(v(ib)-0)), vecmax(abs(v(ib)-v(xgd.nps))))
let vd_xgd_xnpi = vecmax(abs(v(xgd.nps)-0))
let vg_xgd_xhdr = mx(vecmax(abs(v(ph2b)-0)), vecmax(abs(v(ph2b)-v(xgd.hd))))
let vd_xgd_xhdr = vecmax(abs(v(xgd.hd)-0))
let vg_xgd_xhd1p = mx(vecmax(abs(v(xgd.hd)-v(vdd))), vecmax(abs(v(xgd.hd)-v(xgd.hdb))))
let vd_xgd_xhd1p = vecmax(abs(v(xgd.hdb)-v(vdd)))
let vg_xgd_xhd1n = mx(vecmax(abs(v(xgd.hd)-0)), vecmax(abs(v(xgd.hd)-v(xgd.hdb))))
let vd_xgd_xhd1n = vecmax(abs(v(xgd.hdb)-0))
let vg_xgd_xhd2p = mx(vecmax(abs(v(xgd.hdb)-v(vdd))), vecmax(abs(v(xgd.hdb)-v(xgd.hdl))))
let vd_xgd_xhd2p = vecmax(abs(v(xgd.hdl)-v(vdd)))
let vg_xgd_xhd2n = mx(vecmax(abs(v(xgd.hdb)-0)), vecmax(abs(v(xgd.hdb)-v(xgd.hdl))))
let vd_xgd_xhd2n = vecmax(abs(v(xgd.hdl)-0))
let vg_xgd_xnlc = mx(vecmax(abs(v(vdd)-v(xgd.nlc))), vecmax(abs(v(vdd)-v(xgd.nh))))
let vd_xgd_xnlc = vecmax(abs(v(xgd.nh)-v(xgd.nlc)))
let vg_xgd_xnls = mx(vecmax(abs(v(xgd.hdl)-v(xgd.nls))), vecmax(abs(v(xgd.hdl)-v(xgd.nlc))))
let vd_xgd_xnls = vecmax(abs(v(xgd.nlc)-v(xgd.nls)))
let vg_xgd_xnli = mx(vecmax(abs(v(ib)-0)), vecmax(abs(v(ib)-v(xgd.nls))))
let vd_xgd_xnli = vecmax(abs(v(xgd.nls)-0))
let vg_xgd_xq1p = mx(vecmax(abs(v(ph2)-v(vdd))), vecmax(abs(v(ph2)-v(xgd.q1))))
let vd_xgd_xq1p = vecmax(abs(v(xgd.q1)-v(vdd)))
let vg_xgd_xq1n = mx(vecmax(abs(v(ph2)-0)), vecmax(abs(v(ph2)-v(xgd.q1))))
let vd_xgd_xq1n = vecmax(abs(v(xgd.q1)-0))
let vg_xgd_xq2p = mx(vecmax(abs(v(xgd.qr)-v(vdd))), vecmax(abs(v(xgd.qr)-v(xgd.q2))))
let vd_xgd_xq2p = vecmax(abs(v(xgd.q2)-v(vdd)))
let vg_xgd_xq2n = mx(vecmax(abs(v(xgd.qr)-0)), vecmax(abs(v(xgd.qr)-v(xgd.q2))))
let vd_xgd_xq2n = vecmax(abs(v(xgd.q2)-0))
let vg_xgd_xq3p = mx(vecmax(abs(v(xgd.q2)-v(vdd))), vecmax(abs(v(xgd.q2)-v(xgd.q2b))))
let vd_xgd_xq3p = vecmax(abs(v(xgd.q2b)-v(vdd)))
let vg_xgd_xq3n = mx(vecmax(abs(v(xgd.q2)-0)), vecmax(abs(v(xgd.q2)-v(xgd.q2b))))
let vd_xgd_xq3n = vecmax(abs(v(xgd.q2b)-0))
let vg_xgd_xq4p1 = mx(vecmax(abs(v(ph2)-v(vdd))), vecmax(abs(v(ph2)-v(xgd.plsb))))
let vd_xgd_xq4p1 = vecmax(abs(v(xgd.plsb)-v(vdd)))
let vg_xgd_xq4p2 = mx(vecmax(abs(v(xgd.q2b)-v(vdd))), vecmax(abs(v(xgd.q2b)-v(xgd.plsb))))
let vd_xgd_xq4p2 = vecmax(abs(v(xgd.plsb)-v(vdd)))
let vg_xgd_xq4n1 = mx(vecmax(abs(v(ph2)-v(xgd.q4n))), vecmax(abs(v(ph2)-v(xgd.plsb))))
let vd_xgd_xq4n1 = vecmax(abs(v(xgd.plsb)-v(xgd.q4n)))
let vg_xgd_xq4n2 = mx(vecmax(abs(v(xgd.q2b)-0)), vecmax(abs(v(xgd.q2b)-v(xgd.q4n))))
let vd_xgd_xq4n2 = vecmax(abs(v(xgd.q4n)-0))
let vg_xgd_xq5p = mx(vecmax(abs(v(xgd.plsb)-v(vdd))), vecmax(abs(v(xgd.plsb)-v(xgd.pls))))
let vd_xgd_xq5p = vecmax(abs(v(xgd.pls)-v(vdd)))
let vg_xgd_xq5n = mx(vecmax(abs(v(xgd.plsb)-0)), vecmax(abs(v(xgd.plsb)-v(xgd.pls))))
let vd_xgd_xq5n = vecmax(abs(v(xgd.pls)-0))
let vg_xgd_xmw2 = mx(vecmax(abs(v(cfp)-v(vout))), vecmax(abs(v(cfp)-v(vwell))))
let vd_xgd_xmw2 = vecmax(abs(v(vwell)-v(vout)))
let vg_xgd_xl1p1 = mx(vecmax(abs(v(ph2b)-v(vdd))), vecmax(abs(v(ph2b)-v(xgd.orph))))
let vd_xgd_xl1p1 = vecmax(abs(v(xgd.orph)-v(vdd)))
let vg_xgd_xl1p2 = mx(vecmax(abs(v(preb)-v(vdd))), vecmax(abs(v(preb)-v(xgd.orph))))
let vd_xgd_xl1p2 = vecmax(abs(v(xgd.orph)-v(vdd)))
let vg_xgd_xl1n1 = mx(vecmax(abs(v(ph2b)-v(xgd.l1n))), vecmax(abs(v(ph2b)-v(xgd.orph))))
let vd_xgd_xl1n1 = vecmax(abs(v(xgd.orph)-v(xgd.l1n)))
let vg_xgd_xl1n2 = mx(vecmax(abs(v(preb)-0)), vecmax(abs(v(preb)-v(xgd.l1n))))
let vd_xgd_xl1n2 = vecmax(abs(v(xgd.l1n)-0))
let vg_xgd_xl2p1 = mx(vecmax(abs(v(en)-v(vdd))), vecmax(abs(v(en)-v(xgd.phenb))))
let vd_xgd_xl2p1 = vecmax(abs(v(xgd.phenb)-v(vdd)))
let vg_xgd_xl2p2 = mx(vecmax(abs(v(xgd.orph)-v(vdd))), vecmax(abs(v(xgd.orph)-v(xgd.phenb))))
let vd_xgd_xl2p2 = vecmax(abs(v(xgd.phenb)-v(vdd)))
let vg_xgd_xl2n1 = mx(vecmax(abs(v(en)-v(xgd.l2n))), vecmax(abs(v(en)-v(xgd.phenb))))
let vd_xgd_xl2n1 = vecmax(abs(v(xgd.phenb)-v(xgd.l2n)))
let vg_xgd_xl2n2 = mx(vecmax(abs(v(xgd.orph)-0)), vecmax(abs(v(xgd.orph)-v(xgd.l2n))))
let vd_xgd_xl2n2 = vecmax(abs(v(xgd.l2n)-0))
let vg_xgd_xl3p = mx(vecmax(abs(v(xgd.phenb)-v(vdd))), vecmax(abs(v(xgd.phenb)-v(xgd.phen))))
let vd_xgd_xl3p = vecmax(abs(v(xgd.phen)-v(vdd)))
let vg_xgd_xl3n = mx(vecmax(abs(v(xgd.phenb)-0)), vecmax(abs(v(xgd.phenb)-v(xgd.phen))))
let vd_xgd_xl3n = vecmax(abs(v(xgd.phen)-0))
let vg_xgd_xl4p1 = mx(vecmax(abs(v(en)-v(vdd))), vecmax(abs(v(en)-v(xgd.vienb))))
let vd_xgd_xl4p1 = vecmax(abs(v(xgd.vienb)-v(vdd)))
let vg_xgd_xl4p2 = mx(vecmax(abs(v(softb)-v(vdd))), vecmax(abs(v(softb)-v(xgd.vienb))))
let vd_xgd_xl4p2 = vecmax(abs(v(xgd.vienb)-v(vdd)))
let vg_xgd_xl4p3 = mx(vecmax(abs(v(preb)-v(vdd))), vecmax(abs(v(preb)-v(xgd.vienb))))
let vd_xgd_xl4p3 = vecmax(abs(v(xgd.vienb)-v(vdd)))
let vg_xgd_xl4n1 = mx(vecmax(abs(v(en)-v(xgd.l4n1))), vecmax(abs(v(en)-v(xgd.vienb))))
let vd_xgd_xl4n1 = vecmax(abs(v(xgd.vienb)-v(xgd.l4n1)))
let vg_xgd_xl4n2 = mx(vecmax(abs(v(softb)-v(xgd.l4n2))), vecmax(abs(v(softb)-v(xgd.l4n1))))
let vd_xgd_xl4n2 = vecmax(abs(v(xgd.l4n1)-v(xgd.l4n2)))
let vg_xgd_xl4n3 = mx(vecmax(abs(v(preb)-0)), vecmax(abs(v(preb)-v(xgd.l4n2))))
let vd_xgd_xl4n3 = vecmax(abs(v(xgd.l4n2)-0))
let vg_xgd_xl5p = mx(vecmax(abs(v(xgd.vienb)-v(vdd))), vecmax(abs(v(xgd.vienb)-v(xgd.vien))))
let vd_xgd_xl5p = vecmax(abs(v(xgd.vien)-v(vdd)))
let vg_xgd_xl5n = mx(vecmax(abs(v(xgd.vienb)-0)), vecmax(abs(v(xgd.vienb)-v(xgd.vien))))
let vd_xgd_xl5n = vecmax(abs(v(xgd.vien)-0))
let vg_xgd_xl6p1 = mx(vecmax(abs(v(xgd.vienb)-v(vdd))), vecmax(abs(v(xgd.vienb)-v(xgd.l6p))))
let vd_xgd_xl6p1 = vecmax(abs(v(xgd.l6p)-v(vdd)))
let vg_xgd_xl6p2 = mx(vecmax(abs(v(ledffb)-v(xgd.l6p))), vecmax(abs(v(ledffb)-v(xgd.ffen))))
let vd_xgd_xl6p2 = vecmax(abs(v(xgd.ffen)-v(xgd.l6p)))
let vg_xgd_xl6n1 = mx(vecmax(abs(v(xgd.vienb)-0)), vecmax(abs(v(xgd.vienb)-v(xgd.ffen))))
let vd_xgd_xl6n1 = vecmax(abs(v(xgd.ffen)-0))
let vg_xgd_xl6n2 = mx(vecmax(abs(v(ledffb)-0)), vecmax(abs(v(ledffb)-v(xgd.ffen))))
let vd_xgd_xl6n2 = vecmax(abs(v(xgd.ffen)-0))
let vg_xgd_xl7p = mx(vecmax(abs(v(xgd.ffen)-v(vdd))), vecmax(abs(v(xgd.ffen)-v(xgd.ffenb))))
let vd_xgd_xl7p = vecmax(abs(v(xgd.ffenb)-v(vdd)))
let vg_xgd_xl7n = mx(vecmax(abs(v(xgd.ffen)-0)), vecmax(abs(v(xgd.ffen)-v(xgd.ffenb))))
let vd_xgd_xl7n = vecmax(abs(v(xgd.ffenb)-0))
let vg_xgd_xl8p1 = mx(vecmax(abs(v(softb)-v(vdd))), vecmax(abs(v(softb)-v(xgd.orss))))
let vd_xgd_xl8p1 = vecmax(abs(v(xgd.orss)-v(vdd)))
let vg_xgd_xl8p2 = mx(vecmax(abs(v(preb)-v(vdd))), vecmax(abs(v(preb)-v(xgd.orss))))
let vd_xgd_xl8p2 = vecmax(abs(v(xgd.orss)-v(vdd)))
let vg_xgd_xl8n1 = mx(vecmax(abs(v(softb)-v(xgd.l8n))), vecmax(abs(v(softb)-v(xgd.orss))))
let vd_xgd_xl8n1 = vecmax(abs(v(xgd.orss)-v(xgd.l8n)))
let vg_xgd_xl8n2 = mx(vecmax(abs(v(preb)-0)), vecmax(abs(v(preb)-v(xgd.l8n))))
let vd_xgd_xl8n2 = vecmax(abs(v(xgd.l8n)-0))
let vg_xgd_xl9p1 = mx(vecmax(abs(v(en)-v(vdd))), vecmax(abs(v(en)-v(xgd.ssenb))))
let vd_xgd_xl9p1 = vecmax(abs(v(xgd.ssenb)-v(vdd)))
let vg_xgd_xl9p2 = mx(vecmax(abs(v(xgd.orss)-v(vdd))), vecmax(abs(v(xgd.orss)-v(xgd.ssenb))))
let vd_xgd_xl9p2 = vecmax(abs(v(xgd.ssenb)-v(vdd)))
let vg_xgd_xl9n1 = mx(vecmax(abs(v(en)-v(xgd.l9n))), vecmax(abs(v(en)-v(xgd.ssenb))))
let vd_xgd_xl9n1 = vecmax(abs(v(xgd.ssenb)-v(xgd.l9n)))
let vg_xgd_xl9n2 = mx(vecmax(abs(v(xgd.orss)-0)), vecmax(abs(v(xgd.orss)-v(xgd.l9n))))
let vd_xgd_xl9n2 = vecmax(abs(v(xgd.l9n)-0))
let vg_xgd_xl10p = mx(vecmax(abs(v(xgd.ssenb)-v(vdd))), vecmax(abs(v(xgd.ssenb)-v(xgd.ssen))))
let vd_xgd_xl10p = vecmax(abs(v(xgd.ssen)-v(vdd)))
let vg_xgd_xl10n = mx(vecmax(abs(v(xgd.ssenb)-0)), vecmax(abs(v(xgd.ssenb)-v(xgd.ssen))))
let vd_xgd_xl10n = vecmax(abs(v(xgd.ssen)-0))
let w = 0
set wd = none
foreach dev xps_xm1
+ xps_xm2 xps_xm3 xps_xmt xps_xms1 xps_xms2 xps_xmsb xps_xhbap xps_xhban
+ xps_xhbbp xps_xhbbn xps_xhbp xps_xhbn xps_xpb xps_xla1 xps_xla2 xps_xlb1
+ xps_xlb2 xps_xka1 xps_xka2 xps_xkb1 xps_xkb2 xps_xkc1 xps_xkc2 xps_xkgp1
+ xps_xkgp2 xps_xkgn1 xps_xkgn2 xps_xi3ap xps_xi3an xps_xi3bp xps_xi3bn xps_xpf1
+ xps_xpf2 xps_xpf4 xps_xpf3 xps_xap0 xps_xap1 xps_xap2 xps_xan0 xps_xan1
+ xps_xan2 xps_xbp1 xps_xbp2 xps_xbn1 xps_xbn2 xps_xp1p2 xps_xp1p3 xps_xp1n2
+ xps_xp1n3 xps_xp2p1 xps_xp2p2 xps_xp2p3 xps_xp2n1 xps_xp2n2 xps_xp2n3 xps_xd1ap
+ xps_xd1an xps_xd1bp xps_xd1bn xps_xd1cp xps_xd1cn xps_xd1dp xps_xd1dn xps_xd2ap
+ xps_xd2an xps_xd2bp xps_xd2bn xps_xd2cp xps_xd2cn xps_xd2dp xps_xd2dn xps_xd2ep
+ xps_xd2en xps_xf2ap xps_xf2an xps_xf2bp xps_xf2bn xps_xf2cp xps_xf2cn xps_xs3ap
+ xps_xs3an xps_xs3bp xps_xs3bn xps_xf1ap xps_xf1an xps_xf1bp xps_xf1bn xps_xf1cp
+ xps_xf1cn xps_xf1dp xps_xf1dn xps_xphap xps_xphan xps_xphbp xps_xphbn xgd_xb0
+ xgd_xb1 xgd_xb2 xgd_xss xgd_xssw xgd_xvi xgd_xvs1 xgd_xvs2 xgd_xft
+ xgd_xfpa xgd_xfpb xgd_xfna xgd_xfnb xgd_xff xgd_xfs1 xgd_xfs2 xgd_xpe1
+ xgd_xpe2 xgd_xcas xgd_xmr xgd_xpu xgd_xmh xgd_xnhu xgd_xnhu2 xgd_xnhd
+ xgd_xnhc xgd_xnhs xgd_xnhi xgd_xnpc xgd_xnps xgd_xnpi xgd_xhdr xgd_xhd1p
+ xgd_xhd1n xgd_xhd2p xgd_xhd2n xgd_xnlc xgd_xnls xgd_xnli xgd_xq1p xgd_xq1n
+ xgd_xq2p xgd_xq2n xgd_xq3p xgd_xq3n xgd_xq4p1 xgd_xq4p2 xgd_xq4n1 xgd_xq4n2
+ xgd_xq5p xgd_xq5n xgd_xmw2 xgd_xl1p1 xgd_xl1p2 xgd_xl1n1 xgd_xl1n2 xgd_xl2p1
+ xgd_xl2p2 xgd_xl2n1 xgd_xl2n2 xgd_xl3p xgd_xl3n xgd_xl4p1 xgd_xl4p2 xgd_xl4p3
+ xgd_xl4n1 xgd_xl4n2 xgd_xl4n3 xgd_xl5p xgd_xl5n xgd_xl6p1 xgd_xl6p2 xgd_xl6n1
+ xgd_xl6n2 xgd_xl7p xgd_xl7n xgd_xl8p1 xgd_xl8p2 xgd_xl8n1 xgd_xl8n2 xgd_xl9p1
+ xgd_xl9p2 xgd_xl9n1 xgd_xl9n2 xgd_xl10p xgd_xl10n
  if vg_$dev > w
    let w = vg_$dev
    set wd = $dev
  end
end
echo "vgs_max_v = $&w"
echo "vgs_max_device: $wd"
let w = 0
set wd = none
foreach dev xps_xm1
+ xps_xm2 xps_xm3 xps_xmt xps_xms1 xps_xms2 xps_xmsb xps_xhbap xps_xhban
+ xps_xhbbp xps_xhbbn xps_xhbp xps_xhbn xps_xpb xps_xla1 xps_xla2 xps_xlb1
+ xps_xlb2 xps_xka1 xps_xka2 xps_xkb1 xps_xkb2 xps_xkc1 xps_xkc2 xps_xkgp1
+ xps_xkgp2 xps_xkgn1 xps_xkgn2 xps_xi3ap xps_xi3an xps_xi3bp xps_xi3bn xps_xpf1
+ xps_xpf2 xps_xpf4 xps_xpf3 xps_xap0 xps_xap1 xps_xap2 xps_xan0 xps_xan1
+ xps_xan2 xps_xbp1 xps_xbp2 xps_xbn1 xps_xbn2 xps_xp1p2 xps_xp1p3 xps_xp1n2
+ xps_xp1n3 xps_xp2p1 xps_xp2p2 xps_xp2p3 xps_xp2n1 xps_xp2n2 xps_xp2n3 xps_xd1ap
+ xps_xd1an xps_xd1bp xps_xd1bn xps_xd1cp xps_xd1cn xps_xd1dp xps_xd1dn xps_xd2ap
+ xps_xd2an xps_xd2bp xps_xd2bn xps_xd2cp xps_xd2cn xps_xd2dp xps_xd2dn xps_xd2ep
+ xps_xd2en xps_xf2ap xps_xf2an xps_xf2bp xps_xf2bn xps_xf2cp xps_xf2cn xps_xs3ap
+ xps_xs3an xps_xs3bp xps_xs3bn xps_xf1ap xps_xf1an xps_xf1bp xps_xf1bn xps_xf1cp
+ xps_xf1cn xps_xf1dp xps_xf1dn xps_xphap xps_xphan xps_xphbp xps_xphbn xgd_xb0
+ xgd_xb1 xgd_xb2 xgd_xss xgd_xssw xgd_xvi xgd_xvs1 xgd_xvs2 xgd_xft
+ xgd_xfpa xgd_xfpb xgd_xfna xgd_xfnb xgd_xff xgd_xfs1 xgd_xfs2 xgd_xpe1
+ xgd_xpe2 xgd_xcas xgd_xmr xgd_xpu xgd_xmh xgd_xnhu xgd_xnhu2 xgd_xnhd
+ xgd_xnhc xgd_xnhs xgd_xnhi xgd_xnpc xgd_xnps xgd_xnpi xgd_xhdr xgd_xhd1p
+ xgd_xhd1n xgd_xhd2p xgd_xhd2n xgd_xnlc xgd_xnls xgd_xnli xgd_xq1p xgd_xq1n
+ xgd_xq2p xgd_xq2n xgd_xq3p xgd_xq3n xgd_xq4p1 xgd_xq4p2 xgd_xq4n1 xgd_xq4n2
+ xgd_xq5p xgd_xq5n xgd_xmw2 xgd_xl1p1 xgd_xl1p2 xgd_xl1n1 xgd_xl1n2 xgd_xl2p1
+ xgd_xl2p2 xgd_xl2n1 xgd_xl2n2 xgd_xl3p xgd_xl3n xgd_xl4p1 xgd_xl4p2 xgd_xl4p3
+ xgd_xl4n1 xgd_xl4n2 xgd_xl4n3 xgd_xl5p xgd_xl5n xgd_xl6p1 xgd_xl6p2 xgd_xl6n1
+ xgd_xl6n2 xgd_xl7p xgd_xl7n xgd_xl8p1 xgd_xl8p2 xgd_xl8n1 xgd_xl8n2 xgd_xl9p1
+ xgd_xl9p2 xgd_xl9n1 xgd_xl9n2 xgd_xl10p xgd_xl10n
  if vd_$dev > w
    let w = vd_$dev
    set wd = $dev
  end
end
echo "vds_max_v = $&w"
echo "vds_max_device: $wd"
.endc

.end
