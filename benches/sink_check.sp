* opal_led_sink trim law, compliance and LED_ON pulse

.param code = 8
.param vout_b = 4.75
.param vf = 3.1
.param en_init = 1
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8)}

vdd vdd 0 {vdd}

* IPTAT = VT ln 8 / R1 with R1 of res_high_po, as in the bandgap
bvp vp 0 v = 8.617333e-5*(temper+273.15)*ln(8)
xr1 vp vpr 0 sky130_fd_pr__res_high_po w=1 l=15.39
vipt vpr 0 0
fipt vdd iptat vipt 1

* bias current, half of IPTAT like the bandgap's IB outputs
fib vdd ib vipt 0.5

* trim code and enable through 1 kohm
vt0 t0s 0 {vdd*bit0}
vt1 t1s 0 {vdd*bit1}
vt2 t2s 0 {vdd*bit2}
vt3 t3s 0 {vdd*bit3}
vt0b t0bs 0 {vdd*(1-bit0)}
vt1b t1bs 0 {vdd*(1-bit1)}
vt2b t2bs 0 {vdd*(1-bit2)}
vt3b t3bs 0 {vdd*(1-bit3)}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt0b t0bs t0b 1k
rt1b t1bs t1b 1k
rt2b t2bs t2b 1k
rt3b t3bs t3b 1k
ven ens 0 pulse({vdd*en_init} {vdd} 0.5u 2n 2n 100u 200u)
venb enbs 0 pulse({vdd*(1-en_init)} 0 0.5u 2n 2n 100u 200u)
ren ens en 1k
renb enbs enb 1k

* VOUT bench supply and LED model, forward drop vf at 20 mA
* The pulse sees the pump's load dip of 30 mV and its 25 mV of 1 MHz ripple.
vout voutq1 0 {vout_b}
vdip voutq2 voutq1 pwl(0 0 0.7u 0 1.8u -30m)
vrip voutq voutq2 sin(0 12.5m 1meg 0.6u)
rout voutq vout 20m
viled vout anode 0
dled anode ldi dled
.model dled d is=1e-6 n=1 eg=1e-3 xti=0
rled ldi lds 5
bled lds led v = vf - 8.617333e-5*(temper+273.15)*ln(0.02/1e-6 + 1) - 0.1

xdut vdd 0 en enb ib iptat led t0 t1 t2 t3 t0b t1b t2b t3b sense opal_led_sink

.control
set num_threads=1
save i(viled) led xdut.gms sense xdut.nx xdut.vset iptat i(vdd)

* trim law at VOUT 4.75 V, LED 3.1 V
foreach c 0 15 8
  alterparam code = $c
  reset
  op
  let tmp = i(viled)
  set iled_c$c = "$&tmp"
end
let vds_ms = v(xdut.nx) - v(sense)
let ivdd_on = -i(vdd)
print v(xdut.vset) v(xdut.gms) vds_ms v(iptat) ivdd_on
let iled_ma = 1e3*$iled_c8
let iled_c0_ma = 1e3*$iled_c0
let iled_c15_ma = 1e3*$iled_c15
let trim_span = $iled_c15/$iled_c0
let trim_step_pct = 100*(exp(ln(trim_span)/15) - 1)
echo "iled_ma = $&iled_ma"
echo "iled_c0_ma = $&iled_c0_ma"
echo "iled_c15_ma = $&iled_c15_ma"
echo "trim_span = $&trim_span"
echo "trim_step_pct = $&trim_step_pct"

* VOUT and LED forward drop at code 8
set iled_min = 1
set iled_max = 0
foreach vfv 3.1 4.0
  foreach vo 4.6075 4.8925 4.4575
    alterparam vf = $vfv
    alterparam vout_b = $vo
    reset
    op
    let ii = i(viled)
    let gg = v(xdut.gms)
    echo "vf $vfv vout $vo iled $&ii gms $&gg"
    if $vo < 4.5
      if $vfv > 3.5
        set iled_droop = "$&ii"
      end
    else
      if ii < $iled_min
        set iled_min = "$&ii"
      end
      if ii > $iled_max
        set iled_max = "$&ii"
      end
    end
  end
end
let iled_dev_pct = 100*($iled_max - $iled_min)/$iled_c8
let iled_droop_pct = 100*($iled_droop - $iled_c8)/$iled_c8
echo "iled_dev_pct = $&iled_dev_pct"
echo "iled_droop_pct = $&iled_droop_pct"

* compliance at the code nearest 20 mA, LED 4.0 V, droop bottom against 4.6075 V
let code_fit = 8 - floor(ln($iled_c8/0.02)/ln(1.035) + 0.5)
if code_fit > 15
  let code_fit = 15
end
if code_fit < 0
  let code_fit = 0
end
set code_fit = "$&code_fit"
alterparam code = $code_fit
alterparam vf = 4.0
alterparam vout_b = 4.6075
reset
op
let tmp = i(viled)
set iled_fit_top = "$&tmp"
alterparam vout_b = 4.4575
reset
op
let tmp = i(viled)
let gg = v(xdut.gms)
let vcomp = v(led)
echo "code $code_fit droop bottom: iled $&tmp gms $&gg led $&vcomp"
let iled_droop_fit_pct = 100*(tmp - $iled_fit_top)/$iled_fit_top
echo "iled_droop_fit_pct = $&iled_droop_fit_pct"

* LED_ON pulse at the same code, 4.76 V with dip and ripple, LED 4.0 V
alterparam vf = 4.0
alterparam vout_b = 4.7625
alterparam en_init = 0
reset
tran 2n 12u
meas tran ioff avg i(viled) from=0.3u to=0.5u
meas tran ifinal avg i(viled) from=6u to=12u
let i10 = 0.1*ifinal
let i90 = 0.9*ifinal
meas tran t10 when i(viled)=i10 rise=1
meas tran t90 when i(viled)=i90 rise=1
meas tran i2us find i(viled) at=2.5u
meas tran ipeak max i(viled) from=0.5u to=12u
meas tran ivdd_off avg i(vdd) from=0.3u to=0.5u
let iled_rise_us = 1e6*(t90 - t10)
let iled_t90_us = 1e6*(t90 - 0.5u)
let iled_settle_err_pct = 100*abs(i2us - ifinal)/ifinal
let iled_overshoot_pct = 100*(ipeak - ifinal)/ifinal
let iled_off_ua = 1e6*ioff
let ivdd_off_ua = -1e6*ivdd_off
echo "iled_rise_us = $&iled_rise_us"
echo "iled_t90_us = $&iled_t90_us"
echo "iled_settle_err_pct = $&iled_settle_err_pct"
echo "iled_overshoot_pct = $&iled_overshoot_pct"
echo "iled_off_ua = $&iled_off_ua"
echo "ivdd_off_ua = $&ivdd_off_ua"
.endc
.end
