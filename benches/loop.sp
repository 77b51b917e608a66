WASTRO bias loop gain with a Tian probe at vbp
.param vdd=3.3

* SUPPLY
Vsupply supply 0 {vdd}
Rsupply supply vdda 1

* LOOP UNDER TEST
Xbias vdda 0 vbp vbpc va vb wastro_bias
Xopamp vdda 0 vb va drive vbp vbpc wastro_opamp
Xstartup vdda 0 vbp wastro_startup

* TIAN PROBE
* The op-amp output (drive) is the driving side and vbp with all its gates the loop side.
Vprobe vbp drive dc 0 ac 1
Iprobe 0 drive dc 0 ac 0

* TRIM DAC REFERENCE MIRROR
XMdac dac vbp vdda vdda sg13_hv_pmos w=2u l=8u ng=1 m=1
XMdacc dacref vbpc dac vdda sg13_hv_pmos w=2u l=2u ng=1 m=1
XMdacref dacref dacref 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1

* OPERATING POINT HINT
.nodeset v(vbp)={vdd-1.2} v(vbpc)={vdd-2.1}

.control
set num_threads=1

* OPERATING POINT
op
let headroom = v(vdda) - v(vbp)
if headroom < 0.6 or headroom > 1.8
  echo "error: loop not at its operating point, vdda - vbp = $&headroom V"
  quit
end

* VOLTAGE INJECTION
ac dec 40 1m 1g
let tvolt = -v(drive) / v(vbp)
set voltplot = $curplot

* CURRENT INJECTION
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1m 1g
let tcur = (1 + i(vprobe)) / (-i(vprobe))
let tvolt = {$voltplot}.tvolt

* LOOP GAIN
* Tian: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tloop = (tvolt * tcur - 1) / (tvolt + tcur + 2)
let tmag = db(tloop)
let tphase = 180 / pi * cph(tloop)
let logfreq = log10(real(frequency))
wrdata loop_gain.dat tmag tphase

let lowmag = tmag[0]
let lowphase = tphase[0]
if lowmag < 20 or abs(lowphase) > 30
  echo "error: no negative feedback at low frequency, T(1 mHz) = $&lowmag dB at $&lowphase deg"
  quit
end

* CROSSOVER
* A search on the vectors instead of meas, whose own output would count as figures.
let points = length(tmag)
let k = 0
let found = 0
while k < points - 1
  if tmag[k] >= 0 and tmag[k + 1] < 0
    let found = 1
    break
  end
  let k = k + 1
end
if found = 0
  echo "error: loop gain crossover not found"
  quit
end
let fraction = tmag[k] / (tmag[k] - tmag[k + 1])
let fcross = 10 ^ (logfreq[k] + fraction * (logfreq[k + 1] - logfreq[k]))
let pm = 180 + tphase[k] + fraction * (tphase[k + 1] - tphase[k])
echo "phase_margin_deg = $&pm"
echo "crossover_hz = $&fcross"
.endc

.end
