* psrr: rejection of vdda at vbe and dVBE, and the reading's line sensitivity, code 175

.include ../spice/wastro.spice
.include ../spice/wastro_constants.spice
.param vdd=3.3 vddd=1.2 code=175 state=0 supply={vdd}
.csparam alpha={alpha}
.csparam map0={map0}
.csparam map1={map1}
.csparam map2={map2}
.csparam vdd_corner={vdd}

* ANALOG CORE
xdut vdda vss ux0 ux1 ux2 ux3 ux4 ux5 uxb0 uxb1 uxb2 uxb3 uxb4 uxb5 sx sxb
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14
+ segb0 segb1 segb2 segb3 segb4 segb5 segb6 segb7 segb8 segb9 segb10 segb11 segb12 segb13 segb14
+ bin0 bin1 bin2 bin3 bin4 binb0 binb1 binb2 binb3 binb4
+ vbe vbe5 vss_sense wastro_analog

* SUPPLY
* 1 Ohm source with the rail's decoupling; the control lines follow vdda
vsupply supply 0 dc {supply} ac 1
rsupply supply vdda 1
cdecouple vdda vss 100p
vground vss 0 0

* ADC SAMPLING CAPACITORS
xadc1 vbe vss cap_cmim w=40u l=25u m=1
xadc2 vbe5 vss cap_cmim w=40u l=25u m=1

.include control_lines.spice

.control
set num_threads=1

* LINE SENSITIVITY
* the reading from six-state means at 3.0 to 3.6 V
let supplies = vector(5) * 0.15 + 3.0
let readings = vector(5)
let dvbes = vector(6)
let vbes = vector(6)
let point = 0
while point < 5
  let supply_now = supplies[point]
  alterparam supply = $&supply_now
  foreach s 0 1 2 3 4 5
    alterparam state = $s
    reset
    op
    let dvbes[$s] = v(vbe5) - v(vbe)
    let vbes[$s] = v(vbe) - v(vss_sense)
  end
  let mu_now = alpha * mean(dvbes) / (mean(vbes) + alpha * mean(dvbes))
  let readings[point] = map0 + map1 * mu_now + map2 * mu_now^2
  let point = point + 1
end
let line_c_per_v = (vecmax(readings) - vecmin(readings)) / 0.6
let line_span_mc = 1000 * (vecmax(readings) - vecmin(readings))
print line_c_per_v line_span_mc

* SUPPLY REJECTION
* ac from the source, judged against the ripple that reaches the vdda pin, in state 0
alterparam supply = $&vdd_corner
alterparam state = 0
reset
ac dec 10 1k 100meg
let ripple = mag(v(vdda))
let vbe_db = db(ripple / mag(v(vbe) - v(vss_sense)))
let dvbe_db = db(ripple / mag(v(vbe5) - v(vbe)))
let psrr_vbe_db = vecmin(vbe_db)
let psrr_dvbe_db = vecmin(dvbe_db)
meas ac psrr_vbe_1k_db find vbe_db at=1k
meas ac psrr_dvbe_1k_db find dvbe_db at=1k
print psrr_vbe_db psrr_dvbe_db
wrdata psrr.dat vbe_db dvbe_db
.endc

.end
