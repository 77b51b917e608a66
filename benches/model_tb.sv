// Six-state means of the model's vbe and dVBE, driven by the DEM sequencer and the trim decoder.
module model_tb #(
    parameter MODEL_PARAMETERS = ""
);

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        step = 1'b1;
  logic [8:0]  trim = 9'd0;
  logic [2:0]  state;
  logic        first;
  logic [5:0]  unit_x;
  logic        side_x;
  logic [14:0] seg;
  logic [4:0]  bin;
  real         temp_c = 27.0;
  real         vbe, vbe5;

  wastro_dem dem (
      .clk   (clk),
      .rst_n (rst_n),
      .step  (step),
      .state (state),
      .first (first),
      .unit_x(unit_x),
      .side_x(side_x)
  );

  wastro_trim_decode decode (
      .trim(trim),
      .seg (seg),
      .bin (bin)
  );

  wastro_model #(.PARAMETER_FILE(MODEL_PARAMETERS)) model (
      .temp_c(temp_c),
      .unit_x(unit_x),
      .side_x(side_x),
      .seg   (seg),
      .bin   (bin),
      .vbe   (vbe),
      .vbe5  (vbe5)
  );

  always #5 clk = ~clk;

  // SIX STATES
  // Every state is taken once, in any order, and a missing or repeated one stops the run.
  task automatic six_states(output real mean_vbe, output real mean_dvbe);
    bit [5:0] seen;
    seen = '0;
    mean_vbe = 0.0;
    mean_dvbe = 0.0;
    repeat (6) begin
      @(posedge clk);
      #1;
      if (state > 3'd5 || seen[state]) $fatal(1, "model_tb: state %0d out of turn", state);
      seen[state] = 1'b1;
      mean_vbe += vbe / 6.0;
      mean_dvbe += (vbe5 - vbe) / 6.0;
    end
  endtask

  initial begin
    int  code, low, high, sweep_code;
    real mean_vbe, mean_dvbe;

    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // READINGS AT 27 C AGAINST CODE
    if ($value$plusargs("low=%d", low) && $value$plusargs("high=%d", high)) begin
      temp_c = 27.0;
      for (code = low; code <= high; code++) begin
        trim = code[8:0];
        six_states(mean_vbe, mean_dvbe);
        $display("code %0d %.10e %.10e", code, mean_vbe, mean_dvbe);
      end
    end

    // READINGS AGAINST TEMPERATURE
    if ($value$plusargs("sweep=%d", sweep_code)) begin
      trim = sweep_code[8:0];
      for (int celsius = -40; celsius <= 125; celsius++) begin
        temp_c = celsius;
        six_states(mean_vbe, mean_dvbe);
        $display("temp %0d %.10e %.10e", celsius, mean_vbe, mean_dvbe);
      end
    end

    $display("done");
    $finish(0);
  end

endmodule
