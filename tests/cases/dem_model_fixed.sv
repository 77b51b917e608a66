// Model stand-in whose outputs ignore temperature and lines, so it reads about 27 C everywhere.
module wastro_model (
    input  real         temp_c,
    input  logic [5:0]  unit_x,
    input  logic        side_x,
    input  logic [14:0] seg,
    input  logic [4:0]  bin,
    output real         vbe,
    output real         vbe5
);
  assign vbe = 0.6130674;
  assign vbe5 = 0.6130674 + 0.04163009;
endmodule
