* noise: vbe, dVBE and the reading in each DEM state, code 175, with the ADC's 2 pF

.include ../spice/wastro.spice
.include ../spice/wastro_constants.spice
.param vdd=3.3 vddd=1.2 code=175 state=0 vbe_gain=0 dvbe_gain=0
.csparam alpha={alpha}
.csparam map0={map0}
.csparam map1={map1}
.csparam map2={map2}

* ANALOG CORE
xdut vdda vss ux0 ux1 ux2 ux3 ux4 ux5 uxb0 uxb1 uxb2 uxb3 uxb4 uxb5 sx sxb
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14
+ segb0 segb1 segb2 segb3 segb4 segb5 segb6 segb7 segb8 segb9 segb10 segb11 segb12 segb13 segb14
+ bin0 bin1 bin2 bin3 bin4 binb0 binb1 binb2 binb3 binb4
+ vbe vbe5 vss_sense wastro_analog

* SUPPLY
* 1 Ohm source with the rail's decoupling; the ac 1 only names the noise analysis' input
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdda 1
cdecouple vdda vss 100p
vground vss 0 0

* ADC SAMPLING CAPACITORS
xadc1 vbe vss cap_cmim w=40u l=25u m=1
xadc2 vbe5 vss cap_cmim w=40u l=25u m=1

.include control_lines.spice

* READING
* The readout's arithmetic, linearised about this part's six-state means: degrees C for each volt
* of VBE and of dVBE in one state, weighted 1/6 later. It draws no current and makes no noise.
breading reading 0 v = {vbe_gain}*(v(vbe)-v(vss_sense)) + {dvbe_gain}*(v(vbe5)-v(vbe))

.control
set num_threads=1
set filetype=ascii
* KLU gives wrong .noise results, so this bench solves with Sparse 1.3
option sparse

* six-state means for the reading's gains
let dvbes = vector(6)
let vbes = vector(6)
foreach s 0 1 2 3 4 5
  alterparam state = $s
  reset
  op
  let dvbes[$s] = v(vbe5) - v(vbe)
  let vbes[$s] = v(vbe) - v(vss_sense)
end
let vbe_mean = mean(vbes)
let dvbe_mean = mean(dvbes)
let denominator = (vbe_mean + alpha * dvbe_mean)^2
let mu_mean = alpha * dvbe_mean / (vbe_mean + alpha * dvbe_mean)
let slope = map1 + 2 * map2 * mu_mean
let vbe_gain_c_per_v = -slope * alpha * dvbe_mean / denominator
let dvbe_gain_c_per_v = slope * alpha * vbe_mean / denominator
alterparam vbe_gain = $&vbe_gain_c_per_v
alterparam dvbe_gain = $&dvbe_gain_c_per_v
let reading_c = map0 + map1 * mu_mean + map2 * mu_mean^2
print reading_c vbe_gain_c_per_v dvbe_gain_c_per_v

* one state at a time: vbe and dVBE to 10 MHz, the reading to 1 GHz, and the reading's flicker
* level from a band below 100 Hz
foreach s 0 1 2 3 4 5
  alterparam state = $s
  reset
  noise v(vbe,vss_sense) vsupply dec 10 1 10meg 1
  write noise_vbe_{$s}.raw
  setplot previous
  wrdata spectrum_vbe_{$s}.dat onoise_spectrum
  noise v(vbe5,vbe) vsupply dec 10 1 10meg 1
  write noise_dvbe_{$s}.raw
  setplot previous
  wrdata spectrum_dvbe_{$s}.dat onoise_spectrum
  noise v(reading) vsupply dec 10 1 1g 1
  write noise_reading_{$s}.raw
  noise v(reading) vsupply dec 5 1 100 1
  write noise_reading_low_{$s}.raw
end
.endc

.end
