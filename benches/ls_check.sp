* opal_level_shift delay and levels into 2 pF

.param vccd_lo = 1.62
.param vdd_hi = 3.6
.param vccd_hi = 1.98
.param vdd_lo = 3.0

* low VCCD against high VDD
vcc1 vcc1 0 {vccd_lo}
vdd1 vdd1 0 {vdd_hi}
vin1 in1s 0 pulse(0 {vccd_lo} 20n 1n 1n 200n 400n)
rin1 in1s in1 2k
cin1 in1 0 100f
xls1 vcc1 vdd1 0 in1 out1 outb1 opal_level_shift
cl1 out1 0 2p
clb1 outb1 0 2p

* high VCCD against low VDD
vcc2 vcc2 0 {vccd_hi}
vdd2 vdd2 0 {vdd_lo}
vin2 in2s 0 pulse(0 {vccd_hi} 20n 1n 1n 200n 400n)
rin2 in2s in2 2k
cin2 in2 0 100f
xls2 vcc2 vdd2 0 in2 out2 outb2 opal_level_shift
cl2 out2 0 2p
clb2 outb2 0 2p

.control
set num_threads=1
save in1 out1 outb1 in2 out2 outb2 i(vdd1) i(vdd2) i(vcc1)
save xls1.x xls1.xb xls2.x xls2.xb
tran 0.05n 440n

* delays from the input midpoint, rise and fall of OUT and OUTB
meas tran t1_out_r trig v(in1) val=0.81 rise=1 targ v(out1) val=1.8 rise=1
meas tran t1_out_f trig v(in1) val=0.81 fall=1 targ v(out1) val=1.8 fall=1
meas tran t1_outb_f trig v(in1) val=0.81 rise=1 targ v(outb1) val=1.8 fall=1
meas tran t1_outb_r trig v(in1) val=0.81 fall=1 targ v(outb1) val=1.8 rise=1
meas tran t1_edge_r trig v(out1) val=0.36 rise=1 targ v(out1) val=3.24 rise=1
meas tran t1_edge_f trig v(out1) val=3.24 fall=1 targ v(out1) val=0.36 fall=1
meas tran t2_out_r trig v(in2) val=0.99 rise=1 targ v(out2) val=1.5 rise=1
meas tran t2_out_f trig v(in2) val=0.99 fall=1 targ v(out2) val=1.5 fall=1
meas tran t2_outb_f trig v(in2) val=0.99 rise=1 targ v(outb2) val=1.5 fall=1
meas tran t2_outb_r trig v(in2) val=0.99 fall=1 targ v(outb2) val=1.5 rise=1
meas tran t2_edge_r trig v(out2) val=0.3 rise=1 targ v(out2) val=2.7 rise=1
meas tran t2_edge_f trig v(out2) val=2.7 fall=1 targ v(out2) val=0.3 fall=1

* settled levels
meas tran v1_out_hi avg v(out1) from=200n to=220n
meas tran v1_outb_lo avg v(outb1) from=200n to=220n
meas tran v1_out_lo avg v(out1) from=390n to=415n
meas tran v1_outb_hi avg v(outb1) from=390n to=415n
meas tran v2_out_hi avg v(out2) from=200n to=220n
meas tran v2_out_lo avg v(out2) from=390n to=415n

* static supply current in both states
meas tran i1_static_hi avg i(vdd1) from=200n to=220n
meas tran i1_static_lo avg i(vdd1) from=390n to=415n

* latch nodes under VSS at the input edges
meas tran x1_min min v(xls1.x)
meas tran xb1_min min v(xls1.xb)
meas tran x2_min min v(xls2.x)
meas tran xb2_min min v(xls2.xb)

let ls_tpd_lo_ns = 1e9*max(max(t1_out_r, t1_out_f), max(t1_outb_r, t1_outb_f))
let ls_tpd_hi_ns = 1e9*max(max(t2_out_r, t2_out_f), max(t2_outb_r, t2_outb_f))
let ls_edge_lo_ns = 1e9*max(t1_edge_r, t1_edge_f)
let ls_edge_hi_ns = 1e9*max(t2_edge_r, t2_edge_f)
let ls_static_ua = 1e6*max(abs(i1_static_hi), abs(i1_static_lo))
echo "ls_tpd_lo_ns = $&ls_tpd_lo_ns"
echo "ls_tpd_hi_ns = $&ls_tpd_hi_ns"
echo "ls_edge_lo_ns = $&ls_edge_lo_ns"
echo "ls_edge_hi_ns = $&ls_edge_hi_ns"
echo "ls_static_ua = $&ls_static_ua"
let ls_latch_min_v = min(min(x1_min, xb1_min), min(x2_min, xb2_min))
echo "ls_latch_min_v = $&ls_latch_min_v"
.endc
.end
