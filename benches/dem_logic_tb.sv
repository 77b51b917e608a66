// Self-checking bench of the DEM sequencer and trim decoder around the real-number model.
`timescale 1ns / 1ps

module dem_logic_tb;

  `include "wastro_reading.svh"

  localparam real CLOCK_NS = 20.0;      // 50 MHz, the fastest clock allowed
  localparam real LAUNCH_NS = 2.0;      // controller outputs move this long after a rising edge
  localparam real RESET_NS = 7.0;       // mid-cycle, well away from both clock edges
  localparam int ROTATIONS = 4;
  localparam int HOLD_CLOCKS = 4;
  localparam int STATE_CLOCKS = 100;    // 2 us a state, as the ADC's controller steps
  localparam real WATCHDOG_NS = 1.0e6;

  // The model runs untrimmed at its typical defaults and at the code where the map was fitted, so
  // it should read within the map's residual plus its own fit error. 1 C leaves margin for both,
  // while a side that does not follow the units turns dVBE negative and moves the reading by far more.
  localparam real TOLERANCE_C = 1.0;

  // DUT AND MODEL
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        step = 1'b0;
  logic [8:0]  trim = 9'(READING_CODE);
  real         temp_c = 27.0;

  logic [2:0]  state;
  logic        first;
  logic [5:1]  unit_x_logic;
  logic        unit_x0_n;
  logic        side_x_n;
  logic [14:0] seg;
  logic [4:0]  bin;
  real         vbe;
  real         vbe5;

  wastro_logic dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .step     (step),
      .trim     (trim),
      .state    (state),
      .first    (first),
      .unit_x   (unit_x_logic),
      .unit_x0_n(unit_x0_n),
      .side_x_n (side_x_n),
      .seg      (seg),
      .bin      (bin)
  );

  // level shifters invert the two lines back
  logic [5:0] unit_x;
  logic       side_x;
  assign unit_x = {unit_x_logic, ~unit_x0_n};
  assign side_x = ~side_x_n;

  wastro_model model (
      .temp_c(temp_c),
      .unit_x(unit_x),
      .side_x(side_x),
      .seg   (seg),
      .bin   (bin),
      .vbe   (vbe),
      .vbe5  (vbe5)
  );

  always #(CLOCK_NS / 2) clk = ~clk;

  // FAILURES
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %t, %s", $realtime, message);
  endtask

  // DEM TABLE
  function automatic logic [5:0] table_units(input int index);
    case (index)
      0: return 6'b000001;
      1: return 6'b111101;
      2: return 6'b000100;
      3: return 6'b110111;
      4: return 6'b010000;
      5: return 6'b011111;
      default: return 6'bxxxxxx;
    endcase
  endfunction

  function automatic logic table_side(input int index);
    return index % 2 == 0;
  endfunction

  // REFERENCE STATE
  int expected = 0;

  task automatic check_lines(input string phase);
    if (state !== 3'(expected))
      fail($sformatf("%s: state %b, expected %0d", phase, state, expected));
    if (first !== (expected == 0))
      fail($sformatf("%s: first %b in state %0d", phase, first, expected));
    if (unit_x !== table_units(expected))
      fail($sformatf("%s: unit_x %b, the table has %b in state %0d", phase, unit_x, table_units(expected), expected));
    if (side_x !== table_side(expected))
      fail($sformatf("%s: side_x %b, the table has %b in state %0d", phase, side_x, table_side(expected), expected));
  endtask

  // one controller cycle, checked at the next launch time
  task automatic cycle(input logic advance, input string phase);
    step = advance;
    @(posedge clk);
    #(LAUNCH_NS);
    if (advance) expected = (expected + 1) % 6;
    check_lines(phase);
  endtask

  // The synchroniser holds state 0 for two rising edges after release, and step moves it on the third.
  task automatic release_reset(input string phase);
    rst_n = 1'b1;
    step = 1'b1;
    repeat (2) begin
      @(posedge clk);
      #(LAUNCH_NS);
      check_lines({phase, ", synchroniser"});
    end
    cycle(1'b1, {phase, ", first step after release"});
  endtask

  // EDGE MONITOR
  // State, unit and side lines leave registers on one edge, so outside reset they move only on a rising edge.
  realtime last_edge = -1.0;

  always @(posedge clk) last_edge = $realtime;

  always @(state or first or unit_x or side_x)
    if (rst_n === 1'b1 && $realtime != last_edge)
      fail($sformatf("lines moved between clock edges: state %b, unit_x %b, side_x %b", state, unit_x, side_x));

  // READING
  task automatic check_reading(input real celsius);
    real sum_vbe, sum_dvbe, mean_vbe, mean_dvbe, mu, reading;
    int visited;

    temp_c = celsius;
    sum_vbe = 0.0;
    sum_dvbe = 0.0;
    visited = 0;

    // one rotation to settle, then one read
    repeat (6) begin
      repeat (STATE_CLOCKS - 1) cycle(1'b0, "reading, settle");
      cycle(1'b1, "reading, settle");
    end
    repeat (6) begin
      repeat (STATE_CLOCKS - 1) cycle(1'b0, "reading");
      visited |= 1 << expected;
      sum_vbe += vbe;
      sum_dvbe += vbe5 - vbe;
      cycle(1'b1, "reading");
    end

    if (visited != 6'b111111) fail($sformatf("reading at %0.1f C visited states %b", celsius, visited));
    mean_vbe = sum_vbe / 6.0;
    mean_dvbe = sum_dvbe / 6.0;
    if (!(mean_vbe > 0.0 && mean_vbe < 2.0 && mean_dvbe > 0.0 && mean_dvbe < 1.0)) begin
      fail($sformatf("reading at %0.1f C: mean VBE %g V and dVBE %g V", celsius, mean_vbe, mean_dvbe));
      return;
    end

    mu = READING_ALPHA * mean_dvbe / (mean_vbe + READING_ALPHA * mean_dvbe);
    reading = READING_MAP0 + READING_MAP1 * mu + READING_MAP2 * mu * mu;
    $display("reading at %0.1f C: %0.3f C (VBE %0.6f V, dVBE %0.6f V)", celsius, reading, mean_vbe, mean_dvbe);
    if (!(reading - celsius <= TOLERANCE_C && celsius - reading <= TOLERANCE_C))
      fail($sformatf("reading at %0.1f C is %0.3f C", celsius, reading));
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-9, 0, " ns", 0);

    // power-up reset, released between edges
    repeat (3) @(posedge clk);
    #(LAUNCH_NS);
    check_lines("power-up reset");
    release_reset("power-up reset");

    // rotation with step held high
    repeat (ROTATIONS * 6 - 1) cycle(1'b1, "rotation");

    // hold in every state
    repeat (6) begin
      repeat (HOLD_CLOCKS) cycle(1'b0, "hold");
      cycle(1'b1, "hold");
    end

    // reset in every state after state 0
    for (int target = 1; target < 6; target++) begin
      while (expected != target) cycle(1'b1, "before reset");
      #(RESET_NS - LAUNCH_NS);
      rst_n = 1'b0;
      expected = 0;
      #1;
      check_lines($sformatf("asynchronous reset from state %0d", target));
      step = 1'b1;
      repeat (3) begin
        @(posedge clk);
        #(LAUNCH_NS);
        check_lines("reset held with step high");
      end
      release_reset($sformatf("restart after reset from state %0d", target));
      repeat (6) cycle(1'b1, "rotation after restart");
    end

    // every trim code, with the state held
    step = 1'b0;
    for (int code = 0; code < 512; code++) begin
      logic [14:0] seg_expected;
      for (int i = 0; i < 15; i++) seg_expected[i] = code / 32 > i;
      trim = 9'(code);
      #1;
      if (seg !== seg_expected) fail($sformatf("trim %0d: seg %b, expected %b", code, seg, seg_expected));
      if (bin !== 5'(code % 32)) fail($sformatf("trim %0d: bin %b, expected %b", code, bin, 5'(code % 32)));
    end
    trim = 9'(READING_CODE);

    // six-state mean through the model
    check_reading(-40.0);
    check_reading(0.0);
    check_reading(27.0);
    check_reading(85.0);
    check_reading(125.0);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(WATCHDOG_NS);
    $display("watchdog: the bench did not finish within %0.0f ns", WATCHDOG_NS);
    $fatal(1);
  end

endmodule
