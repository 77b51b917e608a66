* shifter: one level shifter with the vddd detector's hold, powered up and toggled by a logic cell

.param vdd=3.3 vddd=1.2
.param logic_start=5u logic_ramp=20u

* SUPPLIES
* vdda first, then vddd ramps slowly enough to read the detector's trip point
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply supply vdda 1
cdecouple vdda vss 100p
vlogic logic_supply 0 dc {vddd} pwl(0 0 {logic_start} 0 {logic_start+logic_ramp} {vddd})
rlogic logic_supply vddd 1
cdecouple_logic vddd vss 100p
vground vss 0 0

* DETECTOR AND SHIFTER UNDER TEST
xdetect vdda vddd vss hold wastro_vddd_detect
xshift vdda vddd vss in hold out outb wastro_level_shifter

* HOLD LOAD
* the other 26 shifters' hold gates and the 200 fF wire of the macro
xhold_wire hold vss cparasitic c=200f
xhold_n1 vss hold vss vss sg13_hv_nmos w=52u l=0.5u ng=26 m=1
xhold_n2 vss hold vss vss sg13_hv_nmos w=13u l=0.5u ng=26 m=1
xhold_p vdda hold vdda vdda sg13_hv_pmos w=13u l=0.5u ng=26 m=1

* OUTPUT LOADS
* each output drives one steering switch gate of the array over 25 fF
xout_wire out vss cparasitic c=25f
xout_gate vdda out vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xoutb_wire outb vss cparasitic c=25f
xoutb_gate vdda outb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 m=1

* INPUT FROM A LOGIC CELL
* 0.2 ns edges through 100 Ohm into a kit inverter on vddd; in rises at 40 us and falls at 42 us
vdrive drive 0 pulse(0 {vddd} 38u 0.2n 0.2n 2u 4u)
rdrive drive drive_in 100
xcell in drive_in vddd vss sg13g2_inv_1
xin_wire in vss cparasitic c=10f

.tran 2n 48u 0 20n

.control
set num_threads=1
run

* FIGURES
* Thresholds are half of each supply's final value, because .meas lines in a batch deck rerun the transient.
let last = length(v(vdda)) - 1
let half_vdda = v(vdda)[last] / 2
let half_vddd = v(vddd)[last] / 2
let logic_ua = -1e6 * i(vlogic)
meas tran trip_vddd_v find v(vddd) when v(hold)=$&half_vdda fall=1
meas tran out_before_max max v(out) from=1.5u to=5u
meas tran outb_before_min min v(outb) from=1.5u to=5u
meas tran rise_delay trig v(in) val=$&half_vddd rise=1 td=30u targ v(out) val=$&half_vdda rise=1 td=30u
meas tran fall_delay trig v(in) val=$&half_vddd fall=1 td=41u targ v(out) val=$&half_vdda fall=1 td=41u
meas tran out_high find v(out) at=41.9u
meas tran out_low find v(out) at=43.9u
meas tran outb_low find v(outb) at=41.9u
meas tran vddd_ua avg logic_ua from=44u to=48u
.endc

.end
