// DEM sequencer that rotates the six unit sources and alternates the sensing sides.
module wastro_dem (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, active low
    input  logic       step,      // advance on the next rising clk edge
    output logic [2:0] state,
    output logic       first,     // high in state 0
    output logic [5:0] unit_x,    // bit i steers unit i to side X
    output logic       side_x     // side X carries the single unit
);

  // RESET SYNCHRONISER
  logic [1:0] sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};
  end

  logic run;  // asserted at once, released two edges after rst_n
  assign run = sync[1];

  // NEXT STATE
  logic [2:0] next_state;

  always_comb begin
    if (!step)            next_state = state;
    else if (state >= 3'd5) next_state = 3'd0;
    else                  next_state = state + 3'd1;
  end

  // DEM PATTERN
  // Odd states put the single unit on side Y, so the side's own IS error cancels over a rotation.
  function automatic logic [5:0] pattern(input logic [2:0] index);
    logic [5:0] single;
    single = 6'b000001 << index;
    return index[0] ? ~single : single;
  endfunction

  // OUTPUT REGISTERS
  // State, unit lines and side line leave registers on one edge, so no decode glitch reaches the array.
  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      state  <= 3'd0;
      first  <= 1'b1;
      unit_x <= 6'b000001;
      side_x <= 1'b1;
    end else begin
      state  <= next_state;
      first  <= next_state == 3'd0;
      unit_x <= pattern(next_state);
      side_x <= !next_state[0];
    end
  end

endmodule
