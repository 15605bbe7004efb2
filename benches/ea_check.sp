error amplifier gain, offset, divider and swing
.include $ROOT/spice/opal_bandgap.spice

VDD vdd 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 5k
VENB enb_src 0 0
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
XBG vdd 0 en enb tr0 tr1 tr2 tr3 tr0b tr1b tr2b tr3b vref iptat ib_ea ib2 ib3 ib4 ib5 opal_bandgap
RSET iptat 0 10k
XD2 ib2 ib2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XD3 ib3 ib3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XD4 ib4 ib4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XD5 ib5 ib5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
CVREF vref 0 6p

* VOUT forced through the output capacitor's ESR
VOUT vout_src 0 dc 4.75 ac 1
ROUT vout_src vout 20m

VDDEA vdd_ea 0 {vdd}
* the zero capacitor's floor comes from the gate drive, which this bench leaves out, so it is off
XEA vdd_ea 0 en enb ib_ea vref vout vea vpre vpg vov 0 opal_error_amp

* next stages: V-I converter input and the two comparator inputs
XVI vdd vea vis 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
RVI vis 0 2k
CVEA vea 0 2p
CPRE vpre 0 0.3p
CPG vpg 0 0.3p

.control
set num_threads=1
op
let idiv = -i(vout)*1e6
echo "divider_ua = $&idiv"
let iea = -i(vddea)*1e6
echo "ea_vdd_ua = $&iea"
let vr = v(vref)
let kfb = 4.75*vr/v(xea.vfb)
let rfb = v(xea.vfb)/v(vout)
set vr_s = $&vr
set kfb_s = $&kfb
set rfb_s = $&rfb
let kpg = 4.75*vr/v(vpg)
let kpre = 4.75*vr/v(vpre)
echo "vref_v = $&vr"
echo "vout_at_vfb_v = $&kfb"
echo "vout_at_vpg_v = $&kpg"
echo "vout_at_vpre_v = $&kpre"

dc vout 4.70 4.80 0.1m
meas dc veq when v(vea)=1.2 fall=1
meas dc vea_lo find v(vea) at=4.74
meas dc vea_hi find v(vea) at=4.76
let sense = (vea_lo - vea_hi)/abs(vea_lo - vea_hi)
echo "sense_vea_up_when_vout_down = $&sense"
set veq_s = $&veq
let off = (veq*$rfb_s - $vr_s)*1e3
echo "offset_mv = $&off"
let voff = (veq - $kfb_s)*1e3
echo "vout_shift_mv = $&voff"

dc vout 0 6 10m
meas dc vea_max max v(vea)
meas dc vea_min min v(vea)

alter vout dc = $veq_s
ac dec 20 1 10meg
let gain = v(vea)/v(xea.vfb)
let gdb = db(gain)
meas ac g_dc find gdb at=1
meas ac g_60k find gdb at=60e3
let gmid = 10^(g_60k/20)
let ratio = 10^((g_dc-g_60k)/20)
echo "gain_60k = $&gmid"
echo "dc_over_60k = $&ratio"
.endc
.end
