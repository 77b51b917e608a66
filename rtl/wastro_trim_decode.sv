// Trim decoder from the binary code to 15 unary segments and five binary lines.
module wastro_trim_decode (
    input  logic [8:0]  trim,
    output logic [14:0] seg,     // 32 LSB each, thermometer
    output logic [4:0]  bin      // 1, 2, 4, 8, 16 LSB
);

  logic [3:0] upper;
  assign upper = trim[8:5];

  for (genvar i = 0; i < 15; i++) begin : gen_segment
    assign seg[i] = upper > 4'(i);
  end

  assign bin = trim[4:0];

endmodule
