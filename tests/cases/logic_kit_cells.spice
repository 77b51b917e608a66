* Two cells with the kit's pin order, for the netlist writer's test.
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_nor2_1 Y A B VDD VSS
.ends
