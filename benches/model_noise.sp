opal-pump model: bandgap reference noise at the trimmed code
* ref0 to ref3 (the TRIM_REF bits) come from the command bench; the band runs up to the
* regulation loop's crossover, where VOUT stops following VREF

vdd_source vdd 0 {vdd} ac 1
ven en_s 0 {vdd}
ren en_s en 1k
venb enb_s 0 0
renb enb_s enb 1k
vt0 t0s 0 {vdd * ref0}
vt1 t1s 0 {vdd * ref1}
vt2 t2s 0 {vdd * ref2}
vt3 t3s 0 {vdd * ref3}
vt0b t0bs 0 {vdd * (1 - ref0)}
vt1b t1bs 0 {vdd * (1 - ref1)}
vt2b t2bs 0 {vdd * (1 - ref2)}
vt3b t3bs 0 {vdd * (1 - ref3)}
rt0 t0s tr0 1k
rt1 t1s tr1 1k
rt2 t2s tr2 1k
rt3 t3s tr3 1k
rt0b t0bs tr0b 1k
rt1b t1bs tr1b 1k
rt2b t2bs tr2b 1k
rt3b t3bs tr3b 1k

xbandgap vdd 0 en enb tr0 tr1 tr2 tr3 tr0b tr1b tr2b tr3b vref iptat ib1 ib2 ib3 ib4 ib5 opal_bandgap

* loads: sink RSET, bias diodes of the users, VREF wire and inputs
rset iptat 0 10k
xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xd3 ib3 ib3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xd4 ib4 ib4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd5 ib5 ib5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
cvref vref 0 3p

.control
set num_threads=1
op
noise v(vref) vdd_source dec 20 10 100k
setplot noise2
let vref_noise = onoise_total
echo "vref_noise = $&vref_noise"
setplot noise1
let negative = vecmin(onoise_spectrum)
echo "spectrum_min = $&negative"
.endc
.end
