* array_op: the drawn array alone at the six DEM states, biased as the loop biases it, code 175

* vdd comes from the corner
.param code=175 state=0
* unit current of the trim DAC: (190 fixed + code) of its 365 reference fingers, 0.52 + code/365
.param kunit={(190 + code)/365}
* vbuc sink of the DAC: 40 of the 365 reference fingers
.param kbuc={40/365}

* ARRAY UNDER TEST
xdut vdda vss vbu vbuc ux0 ux1 ux2 ux3 ux4 ux5 uxb0 uxb1 uxb2 uxb3 uxb4 uxb5 x xm y ym e wastro_array

* SUPPLY
* 1 Ohm source with the rail's decoupling
vsupply supply 0 dc {vdd}
rsupply supply vdda 1
cdecouple vdda vss 100p
vground vss 0 0

* EMITTER RETURN
* The top level's strap from the emitters' common node to vss.
xstrap e vss Rparasitic r=0.5

* BENCH PTAT CURRENT (bench circuitry, outside the IP)
* (kT/q) ln 8, without NF, across a kit rppd of the bias core's resistor (w=1u l=52.56u b=3),
* so the current follows that resistor over corner and temperature as the bias loop's does.
bptat ptat 0 v = 8.617333262e-5 * (temper + 273.15) * ln(8)
vptat ptat ptat_r 0
xrptat ptat_r vss vss rppd w=1u l=52.56u b=3 m=1

* TRIM DAC OUTPUT STAGE
* The diode-connected unit copy on vbu (XMUNIT, XMUNITC, two W=1u halves each as every unit
* device of the array) takes kunit times the PTAT current,
* and the long diode XMBUC makes vbuc from its sink, as in wastro_trim_dac.
xmunita xu vbu vdda vdda sg13_hv_pmos w=1u l=8u ng=1 m=1
xmunitb xu vbu vdda vdda sg13_hv_pmos w=1u l=8u ng=1 m=1
xmunitca vbu vbuc xu vdda sg13_hv_pmos w=1u l=2u ng=1 m=1
xmunitcb vbu vbuc xu vdda sg13_hv_pmos w=1u l=2u ng=1 m=1
fdac vbu 0 vptat {kunit}
xmbuc vbuc vbuc vdda vdda sg13_hv_pmos w=0.5u l=80u ng=1 m=1
fbuc vbuc 0 vptat {kbuc}

* ADC SAMPLING CAPACITORS ON THE TAPS
xcx x vss cap_cmim w=40u l=25u m=1
xcxm xm vss cap_cmim w=40u l=25u m=1
xcy y vss cap_cmim w=40u l=25u m=1
xcym ym vss cap_cmim w=40u l=25u m=1

* DEM CONTROL LINES through 1 kOhm (the trim lines in it drive nothing here)
.include control_lines.spice

* TEMPERATURE PROBE
btemp kelvin 0 v=temper+273.15
rtemp kelvin 0 1meg

.control
set num_threads=1
let dvbe = vector(6)
let iunit = vector(6)
* even states: side X carries one unit, Y five
foreach s 0 2 4
  alterparam state = $s
  reset
  op
  let dvbe[$s] = v(ym) - v(x)
  let iunit[$s] = @fdac[i]
end
* odd states: side Y carries one unit, X five
foreach s 1 3 5
  alterparam state = $s
  reset
  op
  let dvbe[$s] = v(xm) - v(y)
  let iunit[$s] = @fdac[i]
end
let kelvin_now = v(kelvin)
let ideal = 8.617333262e-5 * kelvin_now * ln(5)
let dvbe_mean = mean(dvbe)
let dvbe_mv = 1000 * dvbe_mean
let dvbe_error_pct = 100 * (dvbe_mean / ideal - 1)
let iunit_ua = 1e6 * mean(iunit)
print dvbe_mv dvbe_error_pct iunit_ua
.endc

.end
