yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(OUT)

read_slang rtl/wastro_dem.sv rtl/wastro_trim_decode.sv rtl/wastro_logic.sv --top wastro_logic
synth -top wastro_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# outputs that are bare copies of inputs or of each other get a buffer, so every port is its own net
splitnets -ports
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
stat -liberty $liberty
write_json $out/wastro_logic.json
write_verilog -noattr $out/wastro_logic.v
