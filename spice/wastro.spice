* WASTRO top level

* ANALOG CORE
* Control lines at vdda level in, vbe and vbe5 out.
.subckt wastro_analog vdda vss ux0 ux1 ux2 ux3 ux4 ux5 uxb0 uxb1 uxb2 uxb3 uxb4 uxb5 sx sxb
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14
+ segb0 segb1 segb2 segb3 segb4 segb5 segb6 segb7 segb8 segb9 segb10 segb11 segb12 segb13 segb14
+ bin0 bin1 bin2 bin3 bin4 binb0 binb1 binb2 binb3 binb4
+ vbe vbe5 vss_sense

* bias loop
xbias vdda vss vbp vbpc loop_a loop_b wastro_bias
xopamp vdda vss loop_b loop_a vbp vbp vbpc wastro_opamp
xstartup vdda vss vbp wastro_startup

* unit bias
xdac vdda vss vbp vbpc seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 bin0 bin1 bin2 bin3 bin4
+ segb0 segb1 segb2 segb3 segb4 segb5 segb6 segb7 segb8 segb9 segb10 segb11 segb12 segb13 segb14 binb0 binb1 binb2 binb3 binb4 vbu vbuc wastro_trim_dac

* units, sides and chopper
xarray vdda vss vbu vbuc ux0 ux1 ux2 ux3 ux4 ux5 uxb0 uxb1 uxb2 uxb3 uxb4 uxb5 x xm y ym vss wastro_array
xchopper vdda vss x xm y ym sx sxb vbe vbe5 wastro_chopper

* emitter return
* The emitters' node is strapped to vss at the array, as drawn. vss_sense leaves it through a real
* resistor (995 Ohm at tt), so that LVS keeps the pin apart from vss. It carries no current and adds
* about 2 ns against the ADC's 2 pF.
xrsense vss vss_sense vss rppd w=1e-6 l=3.6e-6 b=0

* wire loads between blocks
* Each is the drawn macro's wiring on that net less what the leaves' own extractions hold
* (scripts/wire_loads.py on the extracted macro), so the runs on extracted leaves see the macro's wires.
xwire_vbp vbp vss cparasitic c=64.8f
xwire_vbpc vbpc vss cparasitic c=45.5f
xwire_loop_a loop_a vss cparasitic c=5.5f
xwire_loop_b loop_b vss cparasitic c=5.3f
xwire_x x vss cparasitic c=13.0f
xwire_xm xm vss cparasitic c=10.1f
xwire_y y vss cparasitic c=11.0f
xwire_ym ym vss cparasitic c=11.8f
xwire_vbu vbu vss cparasitic c=17.9f
xwire_vbuc vbuc vss cparasitic c=19.1f
xwire_vbe vbe vss cparasitic c=0.2f
xwire_vbe5 vbe5 vss cparasitic c=0.2f
xwire_ux0 ux0 vss cparasitic c=77.0f
xwire_ux1 ux1 vss cparasitic c=81.0f
xwire_ux2 ux2 vss cparasitic c=76.1f
xwire_ux3 ux3 vss cparasitic c=72.1f
xwire_ux4 ux4 vss cparasitic c=68.1f
xwire_ux5 ux5 vss cparasitic c=58.8f
xwire_uxb0 uxb0 vss cparasitic c=49.6f
xwire_uxb1 uxb1 vss cparasitic c=77.3f
xwire_uxb2 uxb2 vss cparasitic c=73.3f
xwire_uxb3 uxb3 vss cparasitic c=69.2f
xwire_uxb4 uxb4 vss cparasitic c=65.2f
xwire_uxb5 uxb5 vss cparasitic c=56.1f
xwire_sx sx vss cparasitic c=50.7f
xwire_sxb sxb vss cparasitic c=58.9f
xwire_seg0 seg0 vss cparasitic c=35.0f
xwire_seg1 seg1 vss cparasitic c=22.6f
xwire_seg2 seg2 vss cparasitic c=52.8f
xwire_seg3 seg3 vss cparasitic c=34.9f
xwire_seg4 seg4 vss cparasitic c=33.1f
xwire_seg5 seg5 vss cparasitic c=44.6f
xwire_seg6 seg6 vss cparasitic c=30.3f
xwire_seg7 seg7 vss cparasitic c=28.6f
xwire_seg8 seg8 vss cparasitic c=37.4f
xwire_seg9 seg9 vss cparasitic c=34.2f
xwire_seg10 seg10 vss cparasitic c=33.8f
xwire_seg11 seg11 vss cparasitic c=31.6f
xwire_seg12 seg12 vss cparasitic c=19.6f
xwire_seg13 seg13 vss cparasitic c=19.2f
xwire_seg14 seg14 vss cparasitic c=23.1f
xwire_bin0 bin0 vss cparasitic c=15.5f
xwire_bin1 bin1 vss cparasitic c=9.4f
xwire_bin2 bin2 vss cparasitic c=7.8f
xwire_bin3 bin3 vss cparasitic c=7.5f
xwire_bin4 bin4 vss cparasitic c=8.4f
xwire_segb0 segb0 vss cparasitic c=39.7f
xwire_segb1 segb1 vss cparasitic c=34.1f
xwire_segb2 segb2 vss cparasitic c=48.6f
xwire_segb3 segb3 vss cparasitic c=34.5f
xwire_segb4 segb4 vss cparasitic c=32.3f
xwire_segb5 segb5 vss cparasitic c=41.8f
xwire_segb6 segb6 vss cparasitic c=30.0f
xwire_segb7 segb7 vss cparasitic c=27.8f
xwire_segb8 segb8 vss cparasitic c=37.2f
xwire_segb9 segb9 vss cparasitic c=13.4f
xwire_segb10 segb10 vss cparasitic c=33.0f
xwire_segb11 segb11 vss cparasitic c=27.7f
xwire_segb12 segb12 vss cparasitic c=20.6f
xwire_segb13 segb13 vss cparasitic c=17.1f
xwire_segb14 segb14 vss cparasitic c=22.9f
xwire_binb0 binb0 vss cparasitic c=10.6f
xwire_binb1 binb1 vss cparasitic c=8.4f
xwire_binb2 binb2 vss cparasitic c=7.5f
xwire_binb3 binb3 vss cparasitic c=10.2f
xwire_binb4 binb4 vss cparasitic c=5.9f
.ends wastro_analog

* MACRO
.subckt wastro vdda vddd vss clk rst_n step trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+ state0 state1 state2 first vbe vbe5 vss_sense

* logic on vddd
xlogic vddd vss clk rst_n step trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+ state0 state1 state2 first unit1 unit2 unit3 unit4 unit5 unit0_n side_n
+ lseg0 lseg1 lseg2 lseg3 lseg4 lseg5 lseg6 lseg7 lseg8 lseg9 lseg10 lseg11 lseg12 lseg13 lseg14
+ lbin0 lbin1 lbin2 lbin3 lbin4 wastro_logic

* level shifters
* While vddd is absent, hold forces every out low. unit_x[0] and side_x arrive inverted,
* so their shifters' outb gives the state-0 level then.
xdetect vdda vddd vss hold wastro_vddd_detect
xshift_ux0 vdda vddd vss unit0_n hold uxb0 ux0 wastro_level_shifter
xshift_ux1 vdda vddd vss unit1 hold ux1 uxb1 wastro_level_shifter
xshift_ux2 vdda vddd vss unit2 hold ux2 uxb2 wastro_level_shifter
xshift_ux3 vdda vddd vss unit3 hold ux3 uxb3 wastro_level_shifter
xshift_ux4 vdda vddd vss unit4 hold ux4 uxb4 wastro_level_shifter
xshift_ux5 vdda vddd vss unit5 hold ux5 uxb5 wastro_level_shifter
xshift_sx vdda vddd vss side_n hold sxb sx wastro_level_shifter
xshift_seg0 vdda vddd vss lseg0 hold seg0 segb0 wastro_level_shifter
xshift_seg1 vdda vddd vss lseg1 hold seg1 segb1 wastro_level_shifter
xshift_seg2 vdda vddd vss lseg2 hold seg2 segb2 wastro_level_shifter
xshift_seg3 vdda vddd vss lseg3 hold seg3 segb3 wastro_level_shifter
xshift_seg4 vdda vddd vss lseg4 hold seg4 segb4 wastro_level_shifter
xshift_seg5 vdda vddd vss lseg5 hold seg5 segb5 wastro_level_shifter
xshift_seg6 vdda vddd vss lseg6 hold seg6 segb6 wastro_level_shifter
xshift_seg7 vdda vddd vss lseg7 hold seg7 segb7 wastro_level_shifter
xshift_seg8 vdda vddd vss lseg8 hold seg8 segb8 wastro_level_shifter
xshift_seg9 vdda vddd vss lseg9 hold seg9 segb9 wastro_level_shifter
xshift_seg10 vdda vddd vss lseg10 hold seg10 segb10 wastro_level_shifter
xshift_seg11 vdda vddd vss lseg11 hold seg11 segb11 wastro_level_shifter
xshift_seg12 vdda vddd vss lseg12 hold seg12 segb12 wastro_level_shifter
xshift_seg13 vdda vddd vss lseg13 hold seg13 segb13 wastro_level_shifter
xshift_seg14 vdda vddd vss lseg14 hold seg14 segb14 wastro_level_shifter
xshift_bin0 vdda vddd vss lbin0 hold bin0 binb0 wastro_level_shifter
xshift_bin1 vdda vddd vss lbin1 hold bin1 binb1 wastro_level_shifter
xshift_bin2 vdda vddd vss lbin2 hold bin2 binb2 wastro_level_shifter
xshift_bin3 vdda vddd vss lbin3 hold bin3 binb3 wastro_level_shifter
xshift_bin4 vdda vddd vss lbin4 hold bin4 binb4 wastro_level_shifter

* wire loads between logic and shifters, and of hold
xwire_unit1 unit1 vss cparasitic c=27.3f
xwire_unit2 unit2 vss cparasitic c=22.2f
xwire_unit3 unit3 vss cparasitic c=26.6f
xwire_unit4 unit4 vss cparasitic c=32.1f
xwire_unit5 unit5 vss cparasitic c=18.8f
xwire_unit0_n unit0_n vss cparasitic c=20.7f
xwire_side_n side_n vss cparasitic c=20.7f
xwire_lseg0 lseg0 vss cparasitic c=28.9f
xwire_lseg1 lseg1 vss cparasitic c=32.7f
xwire_lseg2 lseg2 vss cparasitic c=33.6f
xwire_lseg3 lseg3 vss cparasitic c=40.3f
xwire_lseg4 lseg4 vss cparasitic c=42.0f
xwire_lseg5 lseg5 vss cparasitic c=44.6f
xwire_lseg6 lseg6 vss cparasitic c=48.7f
xwire_lseg7 lseg7 vss cparasitic c=54.0f
xwire_lseg8 lseg8 vss cparasitic c=39.4f
xwire_lseg9 lseg9 vss cparasitic c=60.0f
xwire_lseg10 lseg10 vss cparasitic c=51.9f
xwire_lseg11 lseg11 vss cparasitic c=52.5f
xwire_lseg12 lseg12 vss cparasitic c=66.4f
xwire_lseg13 lseg13 vss cparasitic c=53.2f
xwire_lseg14 lseg14 vss cparasitic c=62.3f
xwire_lbin0 lbin0 vss cparasitic c=32.0f
xwire_lbin1 lbin1 vss cparasitic c=53.4f
xwire_lbin2 lbin2 vss cparasitic c=73.1f
xwire_lbin3 lbin3 vss cparasitic c=58.5f
xwire_lbin4 lbin4 vss cparasitic c=64.8f
xwire_hold hold vss cparasitic c=10.3f

xanalog vdda vss ux0 ux1 ux2 ux3 ux4 ux5 uxb0 uxb1 uxb2 uxb3 uxb4 uxb5 sx sxb
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14
+ segb0 segb1 segb2 segb3 segb4 segb5 segb6 segb7 segb8 segb9 segb10 segb11 segb12 segb13 segb14
+ bin0 bin1 bin2 bin3 bin4 binb0 binb1 binb2 binb3 binb4
+ vbe vbe5 vss_sense wastro_analog
.ends wastro
