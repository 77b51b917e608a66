* ground: DEM-averaged reading with 1 Ohm of shared vss return, load off and at 5 mA

.include ../../spice/wastro.spice
.param vdd=3.3 vddd=1.2 code=175 state=0 load=0

* ANALOG CORE
xdut vdda vss ux0 ux1 ux2 ux3 ux4 ux5 uxb0 uxb1 uxb2 uxb3 uxb4 uxb5 sx sxb
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14
+ segb0 segb1 segb2 segb3 segb4 segb5 segb6 segb7 segb8 segb9 segb10 segb11 segb12 segb13 segb14
+ bin0 bin1 bin2 bin3 bin4 binb0 binb1 binb2 binb3 binb4
+ vbe vbe5 vss_sense wastro_analog

* SUPPLY
* 1 Ohm source with the rail's decoupling
vsupply supply 0 dc {vdd}
rsupply supply vdda 1
cdecouple vdda vss 100p

* SHARED GROUND RETURN
* 1 Ohm of package and board return carries the processor's load current as well
rreturn vss 0 1
iload 0 vss dc {load}

* ADC SAMPLING CAPACITORS
xadc1 vbe vss cap_cmim w=40u l=25u m=1
xadc2 vbe5 vss cap_cmim w=40u l=25u m=1

.include ../control_lines.spice

* TEMPERATURE PROBE
btemp kelvin 0 v=temper+273.15
rtemp kelvin 0 1meg

.control
set num_threads=1
let dvbe = vector(6)
let vbes = vector(6)
let ground = vector(6)

* LOAD OFF
alterparam load = 0
foreach s 0 1 2 3 4 5
  alterparam state = $s
  reset
  op
  let dvbe[$s] = v(vbe5) - v(vbe)
  let vbes[$s] = v(vbe) - v(vss_sense)
  let ground[$s] = v(vss)
end
let dvbe_idle_mv = 1000 * mean(dvbe)
let vbe_idle_mv = 1000 * mean(vbes)
let ground_idle_mv = 1000 * mean(ground)
print dvbe_idle_mv vbe_idle_mv ground_idle_mv

* LOAD AT 5 MA
alterparam load = 5m
foreach s 0 1 2 3 4 5
  alterparam state = $s
  reset
  op
  let dvbe[$s] = v(vbe5) - v(vbe)
  let vbes[$s] = v(vbe) - v(vss_sense)
  let ground[$s] = v(vss)
end
let dvbe_load_mv = 1000 * mean(dvbe)
let vbe_load_mv = 1000 * mean(vbes)
let ground_load_mv = 1000 * mean(ground)
print dvbe_load_mv vbe_load_mv ground_load_mv
.endc

.end
