* chopper_op: six DEM states as operating points with the drawn chopper, the other leaves from their schematics

.include ../build/xschem/wastro_opamp.spice
.include ../build/xschem/wastro_bias.spice
.include ../build/xschem/wastro_startup.spice
.include ../build/xschem/wastro_trim_dac.spice
.include ../build/xschem/wastro_array.spice
.include dem_op.sp
