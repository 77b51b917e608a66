* dac_trim: every trim code at 27 C with the drawn trim DAC, the other leaves from their schematics

.include ../build/xschem/wastro_opamp.spice
.include ../build/xschem/wastro_bias.spice
.include ../build/xschem/wastro_startup.spice
.include ../build/xschem/wastro_array.spice
.include ../build/xschem/wastro_chopper.spice
.include trim.sp
