// Logic of the macro on vddd: the DEM sequencer and the trim decoder.
module wastro_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        step,
    input  logic [8:0]  trim,
    output logic [2:0]  state,
    output logic        first,
    output logic [5:1]  unit_x,
    output logic        unit_x0_n,  // inverted, so its shifter's power-up state is the state-0 level
    output logic        side_x_n,   // inverted for the same reason
    output logic [14:0] seg,
    output logic [4:0]  bin
);

  logic [5:0] unit_all;
  logic       side;

  wastro_dem dem (
      .clk   (clk),
      .rst_n (rst_n),
      .step  (step),
      .state (state),
      .first (first),
      .unit_x(unit_all),
      .side_x(side)
  );

  wastro_trim_decode decode (
      .trim(trim),
      .seg (seg),
      .bin (bin)
  );

  assign unit_x    = unit_all[5:1];
  assign unit_x0_n = ~unit_all[0];
  assign side_x_n  = ~side;

endmodule
