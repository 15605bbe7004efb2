* opal_led_sink loop phase margin, LED forward drop 3.1 V and 4.0 V

.param vf = 3.1
.param vout_b = 4.75

vdd vdd 0 {vdd}

* IPTAT = VT ln 8 / R1, mirrored into both copies
bvp vp 0 v = 8.617333e-5*(temper+273.15)*ln(8)
xr1 vp vpr 0 sky130_fd_pr__res_high_po w=1 l=15.39
vipt vpr 0 0

* code 8 and enable through 1 kohm
vhi hi 0 {vdd}
rhi hi tx 1k
rlo 0 tl 1k
ren hi en 1k
renb 0 enb 1k

* Two identical copies: xv takes the series voltage injection, xi the shunt
* current injection, both at the gate isolation resistor xrg (drv to gms).
* A current I across xrg equals a series source I*Rg on the drv side of it,
* so Rg is read from a bench copy of the same resistor.
xrref rref 0 0 sky130_fd_pr__res_high_po w=1 l=2
vrref rref 0 1

* copy for the voltage injection
iibv vdd ibv 5u
fiptv vdd iptatv vipt 1
voutv voutvq 0 {vout_b}
routv voutvq voutv 20m
dledv voutv ldv1 dled
rledv ldv1 ldv2 5
bledv ldv2 ledv v = vf - 8.617333e-5*(temper+273.15)*ln(0.02/1e-6 + 1) - 0.1
xv vdd 0 en enb ibv iptatv ledv tl tl tl tx tx tx tx tl sensev opal_led_sink
iinjv xv.drv xv.gms dc 0 ac 1

* copy for the current injection
iibi vdd ibi 5u
fipti vdd iptati vipt 1
vouti voutiq 0 {vout_b}
routi voutiq vouti 20m
dledi vouti ldi1 dled
rledi ldi1 ldi2 5
bledi ldi2 ledi v = vf - 8.617333e-5*(temper+273.15)*ln(0.02/1e-6 + 1) - 0.1
xi vdd 0 en enb ibi iptati ledi tl tl tl tx tx tx tx tl sensei opal_led_sink
iinji 0 xi.drv dc 0 ac 1

.model dled d is=1e-6 n=1 eg=1e-3 xti=0

.control
set num_threads=1
save xv.drv xi.drv xi.gms i(vrref) i(voutv) i(vouti)
set pm_worst = 360
foreach vfv 3.1 4.0
  alterparam vf = $vfv
  reset
  op
  let rg = -1/i(vrref)
  let iv = -i(voutv)
  let ii = -i(vouti)
  set rg_val = "$&rg"
  echo "vf $vfv iled_v $&iv iled_i $&ii rg $&rg"
  ac dec 40 10 1g
  let tv = -v(xv.drv)/(v(xv.drv) + $rg_val)
  let ix = (v(xi.drv) - v(xi.gms))/$rg_val
  let ti = (1 - ix)/ix
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  meas ac fc when tmag=1 fall=1
  meas ac phc find tph at=fc
  meas ac gdc find tmag at=10
  let pm = 180 + phc
  let gdc_db = 20*log10(gdc)
  echo "vf $vfv fc $&fc pm $&pm dc_gain_db $&gdc_db"
  if pm < $pm_worst
    set pm_worst = "$&pm"
  end
end
echo "pm_deg = $pm_worst"
.endc
.end
