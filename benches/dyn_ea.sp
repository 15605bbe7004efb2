opal-pump dynamic model: error amplifier transconductance, slew current and type II network
.include $ROOT/spice/opal_bandgap.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 5k
venb enb_s 0 0
renb enb_s enb 5k

* reference and bias from the bandgap at trim code 8
rt0 0 tr0 1k
rt1 0 tr1 1k
rt2 0 tr2 1k
rt3 vdd tr3 1k
rt0b vdd tr0b 1k
rt1b vdd tr1b 1k
rt2b vdd tr2b 1k
rt3b 0 tr3b 1k
xbg vdd 0 en enb tr0 tr1 tr2 tr3 tr0b tr1b tr2b tr3b vref iptat ib_ea ib2 ib3 ib4 ib5 opal_bandgap
rset iptat 0 10k
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xd3 ib3 ib3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xd4 ib4 ib4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xd5 ib5 ib5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
cvref vref 0 6p

* VOUT forced through the output capacitor's ESR
vout vout_s 0 dc 4.75 ac 0
rout vout_s vout 20m

* VEA held at the middle of its working range; the source's current is the amplifier's output
vhold vea 0 dc 1.0 ac 0

* floor off: it comes from the gate drive, and VEA is held here
xea vdd 0 en enb ib_ea vref vout vea vpre vpg vov 0 opal_error_amp

* next stages: the gate drive's V-I input and the two comparator inputs
xvi vdd vea vis 0 sky130_fd_pr__nfet_g5v0d10v5 w=160 l=1 nf=8 ad=23 as=23 pd=162 ps=162
xrvi vis 0 0 sky130_fd_pr__res_high_po w=4 l=8
cpre vpre 0 0.3p
cpg vpg 0 0.3p

.control
set num_threads=1

* slew currents with VFB far either side, and the balance point
dc vout 4.0 5.5 1m
meas dc ea_source_a find i(vhold) at=4.01
meas dc ea_sink_a find i(vhold) at=5.49
meas dc vout_balance when i(vhold)=0
let source_ua = ea_source_a*1e6
let sink_ua = -ea_sink_a*1e6
echo "ea_source_ua = $&source_ua"
echo "ea_sink_ua = $&sink_ua"
echo "ea_vout_balance_v = $&vout_balance"
alter vout dc = $&vout_balance

* transconductance from VFB to the held VEA
alter @vout[acmag] = 1
ac dec 10 1 100
let gm = real(-i(vhold)/v(xea.vfb))
meas ac ea_gm find gm at=10
let gm_ua = ea_gm*1e6
echo "ea_gm_ua_per_v = $&gm_ua"

* admittance at VEA with VFB held: output conductance, RZ and CZ, CP and the load
alter @vout[acmag] = 0
alter @vhold[acmag] = 1
ac dec 20 0.1 100meg
let yre = real(-i(vhold))
let yim = imag(-i(vhold))
meas ac y_re_0 find yre at=0.1
meas ac y_im_0 find yim at=0.1
meas ac y_re_1 find yre at=10
meas ac y_im_1 find yim at=10
meas ac y_re_2 find yre at=2e3
meas ac y_im_2 find yim at=2e3
meas ac y_re_3 find yre at=20e6
meas ac y_im_3 find yim at=20e6
echo "ea_y_re_0p1hz = $&y_re_0"
echo "ea_y_im_0p1hz = $&y_im_0"
echo "ea_y_re_10hz = $&y_re_1"
echo "ea_y_im_10hz = $&y_im_1"
echo "ea_y_re_2khz = $&y_re_2"
echo "ea_y_im_2khz = $&y_im_2"
echo "ea_y_re_20mhz = $&y_re_3"
echo "ea_y_im_20mhz = $&y_im_3"
.endc
.end
