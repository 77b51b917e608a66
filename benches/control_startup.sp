* control_startup: start-up with the drawn level shifters and vddd detector, the other leaves from their schematics

.include ../build/xschem/wastro_opamp.spice
.include ../build/xschem/wastro_bias.spice
.include ../build/xschem/wastro_startup.spice
.include ../build/xschem/wastro_trim_dac.spice
.include ../build/xschem/wastro_array.spice
.include ../build/xschem/wastro_chopper.spice
.include ../build/logic/wastro_logic.spice
.include startup.sp
