* selfheat: DEM-averaged dVBE with the substrate current of the core devices, code 175

.include ../../spice/wastro.spice
.param vdd=3.3 vddd=1.2 code=175 state=0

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
vground vss 0 0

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
let leak = vector(16)
foreach s 0 1 2 3 4 5
  alterparam state = $s
  reset
  op
  let dvbe[$s] = v(vbe5) - v(vbe)
  let vbes[$s] = v(vbe) - v(vss_sense)
end

* SUBSTRATE CURRENT
* collector-substrate current of the 16 core devices, in the last state
let leak[0] = @q.xdut.xarray.xqx0.qnpn13g2[is]
let leak[1] = @q.xdut.xarray.xqx1.qnpn13g2[is]
let leak[2] = @q.xdut.xarray.xqx2.qnpn13g2[is]
let leak[3] = @q.xdut.xarray.xqx3.qnpn13g2[is]
let leak[4] = @q.xdut.xarray.xqx4.qnpn13g2[is]
let leak[5] = @q.xdut.xarray.xqx5.qnpn13g2[is]
let leak[6] = @q.xdut.xarray.xqx6.qnpn13g2[is]
let leak[7] = @q.xdut.xarray.xqx7.qnpn13g2[is]
let leak[8] = @q.xdut.xarray.xqy0.qnpn13g2[is]
let leak[9] = @q.xdut.xarray.xqy1.qnpn13g2[is]
let leak[10] = @q.xdut.xarray.xqy2.qnpn13g2[is]
let leak[11] = @q.xdut.xarray.xqy3.qnpn13g2[is]
let leak[12] = @q.xdut.xarray.xqy4.qnpn13g2[is]
let leak[13] = @q.xdut.xarray.xqy5.qnpn13g2[is]
let leak[14] = @q.xdut.xarray.xqy6.qnpn13g2[is]
let leak[15] = @q.xdut.xarray.xqy7.qnpn13g2[is]
let kelvin_now = v(kelvin)
let ideal = 8.617333262e-5 * kelvin_now * ln(5)
let dvbe_mean = mean(dvbe)
let dvbe_mv = 1000 * dvbe_mean
let dvbe_error_pct = 100 * (dvbe_mean / ideal - 1)
let vbe_mv = 1000 * mean(vbes)
let substrate_mean_pa = 1e12 * mean(leak)
let substrate_max_pa = 1e12 * vecmax(abs(leak))
print dvbe_mv dvbe_error_pct vbe_mv substrate_mean_pa substrate_max_pa
.endc

.end
