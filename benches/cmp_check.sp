comparator thresholds and hysteresis on the divider taps
.include $ROOT/spice/opal_bandgap.spice

VDD vdd 0 {vdd}
VCCD vccd 0 {vccd}
VEN en_src 0 pwl(0 0 50u 0 50.005u {vdd})
REN en_src en 5k
VENB enb_src 0 pwl(0 {vdd} 50u {vdd} 50.005u 0)
RENB enb_src enb 5k

* reference and bias from the bandgap at trim code 8
RT0 0 tr0 1k
RT1 0 tr1 1k
RT2 0 tr2 1k
RT3 vdd tr3 1k
RT0B vdd tr0b 1k
RT1B vdd tr1b 1k
RT2B vdd tr2b 1k
RT3B 0 tr3b 1k
XBG vdd 0 en enb tr0 tr1 tr2 tr3 tr0b tr1b tr2b tr3b vref iptat ib_ea ib_c1 ib_c2 ib4 ib5 opal_bandgap
RSET iptat 0 10k
XD4 ib4 ib4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XD5 ib5 ib5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
CVREF vref 0 6p

* VOUT ramps 2.2 V to 4.8 V and back at 1 V/ms
VOUT vout_src 0 pwl(0 2.2 100u 2.2 2.7m 4.8 5.3m 2.2)
ROUT vout_src vout 20m
* floor off: it comes from the gate drive, which this bench leaves out
XEA vdd 0 en enb ib_ea vref vout vea vpre vpg vov 0 opal_error_amp
XVI vdd vea vis 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
RVI vis 0 2k
CVEA vea 0 2p

* PRE_OK and PG, each into a synchroniser input
VDDC vdd_c 0 {vdd}
VCCDC vccd_c 0 {vccd}
XPRE vdd_c 0 vccd_c en enb ib_c1 vpre vref pre_ok opal_comparator
XPG vdd_c 0 vccd_c en enb ib_c2 vpg vref pg opal_comparator
CPRE pre_ok 0 10f
CPG pg 0 10f

.control
set num_threads=1
save v(vout) v(pre_ok) v(pg) v(vref) v(vpg) v(vpre) i(vddc) i(vccdc) v(en) v(vccd)
save v(xpre.ha) v(xpg.ha) v(xpre.ho) v(xpg.ho)
tran 0.2u 5.3m 0 0.5u
let half = v(vccd)[0]/2
set hv = $&half
meas tran idd_off avg i(vddc) from=20u to=45u
meas tran icc_off avg i(vccdc) from=20u to=45u
meas tran out_off max v(pre_ok) from=5u to=45u
let ioff = -(idd_off + icc_off)*1e9
echo "disabled_na = $&ioff"
meas tran idd_on avg i(vddc) from=80u to=95u
let ion = -idd_on*1e6/2
echo "cmp_vdd_ua = $&ion"
meas tran t1 when v(pre_ok)=$hv rise=1 td=100u
meas tran t2 when v(pre_ok)=$hv fall=1 td=100u
meas tran t3 when v(pg)=$hv rise=1 td=100u
meas tran t4 when v(pg)=$hv fall=1 td=100u
meas tran pre_up find v(vout) at=$&t1
meas tran pre_dn find v(vout) at=$&t2
meas tran pg_up find v(vout) at=$&t3
meas tran pg_dn find v(vout) at=$&t4
meas tran vrf find v(vref) at=$&t3
meas tran kpre find v(vpre) at=$&t1
meas tran kpg find v(vpg) at=$&t3
let hpre = (pre_up - pre_dn)*kpre/pre_up*1e3
let hpg = (pg_up - pg_dn)*kpg/pg_up*1e3
let pre_mid = (pre_up + pre_dn)/2
let pg_mid = (pg_up + pg_dn)/2
echo "pre_ok_rise_v = $&pre_up"
echo "pre_ok_fall_v = $&pre_dn"
echo "pg_rise_v = $&pg_up"
echo "pg_fall_v = $&pg_dn"
echo "hyst_pre_mv = $&hpre"
echo "hyst_pg_mv = $&hpg"
meas tran out_hi max v(pg) from=2.7m to=2.8m
meas tran out_lo min v(pg) from=4.0m to=5.3m
echo "out_high_v = $&out_hi"
echo "out_low_v = $&out_lo"

* hysteresis sources under VSS
meas tran ha_pre_min min v(xpre.ha)
meas tran ha_pg_min min v(xpg.ha)
meas tran ho_pre_min min v(xpre.ho)
meas tran ho_pg_min min v(xpg.ho)
let cmp_hyst_min_v = min(min(ha_pre_min, ha_pg_min), min(ho_pre_min, ho_pg_min))
echo "cmp_hyst_min_v = $&cmp_hyst_min_v"
.endc
.end
