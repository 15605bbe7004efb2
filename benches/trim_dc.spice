* DC trim bench: bandgap, error amplifier and sink on a bench VOUT
vsupply vdd_source 0 dc 3.3
rsupply vdd_source vdd 0.2
vout_bench vout_source 0 dc 4.75
rout_bench vout_source vout 0.02

* enables and trim bits through their source resistance
ven en_source 0 dc 3.3
ren en_source en 1k
venb enb_source 0 dc 0
renb enb_source enb 1k
vr0 r0s 0 dc 0
vr1 r1s 0 dc 0
vr2 r2s 0 dc 0
vr3 r3s 0 dc 3.3
vr0b r0bs 0 dc 3.3
vr1b r1bs 0 dc 3.3
vr2b r2bs 0 dc 3.3
vr3b r3bs 0 dc 0
rr0 r0s tr0 1k
rr1 r1s tr1 1k
rr2 r2s tr2 1k
rr3 r3s tr3 1k
rr0b r0bs tr0b 1k
rr1b r1bs tr1b 1k
rr2b r2bs tr2b 1k
rr3b r3bs tr3b 1k
vl0 l0s 0 dc 0
vl1 l1s 0 dc 0
vl2 l2s 0 dc 0
vl3 l3s 0 dc 3.3
vl0b l0bs 0 dc 3.3
vl1b l1bs 0 dc 3.3
vl2b l2bs 0 dc 3.3
vl3b l3bs 0 dc 0
rl0 l0s tl0 1k
rl1 l1s tl1 1k
rl2 l2s tl2 1k
rl3 l3s tl3 1k
rl0b l0bs tl0b 1k
rl1b l1bs tl1b 1k
rl2b l2bs tl2b 1k
rl3b l3bs tl3b 1k

xbandgap vdd 0 en enb tr0 tr1 tr2 tr3 tr0b tr1b tr2b tr3b vref iptat ib_ea ib_cmp1 ib_cmp2 ib_gd ib_sink opal_bandgap
* the zero capacitor's floor comes from the gate drive, which the DC bench leaves out
xerror vdd 0 en enb ib_ea vref vout vea vpre vpg vov 0 opal_error_amp
xsink vdd 0 en enb ib_sink iptat led tl0 tl1 tl2 tl3 tl0b tl1b tl2b tl3b led_sense opal_led_sink

* LED bench model: 3.5 V at 20 mA and 27 C, about 6 ohm dynamic
vled_drop vout led_a dc 2.6705
rled led_a led_b 5
dled led_b led led_junction
.model led_junction d is=1e-14 n=1

* comparators and gate drive stand as their bias loads
xcmp_pre vdd 0 vccd en enb ib_cmp1 vpre vref pre_ok opal_comparator
xcmp_pg vdd 0 vccd en enb ib_cmp2 vpg vref pg opal_comparator
vlogic vccd 0 dc 1.8
xgd_load ib_gd ib_gd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* production meter on the VREF pin
rmeter vref vref_meter 10meg
cmeter vref_meter 0 50p

* start-up nodesets, typical at 27 C and 3.3 V
* From its own device guesses ngspice's first op misses the bandgap and the sink loop, and at a
* skewed corner one mismatch seed then reached them only through the transient fallback.
.nodeset v(xbandgap.vg)=1.91 v(xbandgap.vbg)=1.28 v(xbandgap.vo)=0.96 v(xbandgap.vx)=0.96
.nodeset v(xbandgap.tail)=1.88 v(xbandgap.su)=0.01 v(xbandgap.ba)=1.24 v(xbandgap.bt)=2.54
.nodeset v(xbandgap.vfb)=1.22 v(xbandgap.vtap)=1.22
.nodeset v(xsink.drv)=1.33 v(xsink.gms)=1.33 v(xsink.ncg)=1.26 v(xsink.n1)=0.88 v(xsink.n1d)=0.88
.nodeset v(xsink.nbp)=2.04 v(xsink.tail)=1.29 v(xsink.nz)=0.88 v(xsink.drvp)=1.57 v(xsink.ncs)=0.23
.nodeset v(xsink.nx)=0.25 v(xsink.nd)=1.24 v(xsink.ns)=0.105 v(xsink.vpb)=0.15
