// emeladder_logic reset test

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int Levels = 4;
  localparam int ResetLevels = 3;
  localparam int Scenarios = Levels * Levels * ResetLevels;
  localparam real AssertAt = 10.0;
  localparam real Settle = 0.01;
  localparam real ReleaseAt = 110.0;
  localparam real EndAt = 160.0;
  localparam real Step = 0.5;
  localparam real TimeLimit = 1.0e4;
  localparam int Seed = 4321;

  // start levels: unknown, floating, low, high
  localparam logic [3:0] StartLevel = 4'b10zx;

  // RST_N never starts low, because a level set at time zero gives the
  // register no negedge in simulation, which would test the simulator only.
  localparam logic [2:0] ResetStartLevel = 3'b1zx;

  logic [9:0] code[Scenarios];
  logic       update[Scenarios];
  logic       reset_n[Scenarios];
  logic [7:1] thermometer[Scenarios];
  logic [6:0] binary[Scenarios];

  logic [13:0] seen_unknown[Scenarios];
  logic        reset_seen = 1'b0;
  integer      seed = Seed;
  int          checks = 0;

  for (genvar scenario = 0; scenario < Scenarios; scenario++) begin : g_scenario
    emeladder_logic dut (
        .D(code[scenario]),
        .UPDATE(update[scenario]),
        .RST_N(reset_n[scenario]),
        .T(thermometer[scenario]),
        .B(binary[scenario])
    );

    // record every output bit that is unknown once RST_N has gone low
    always @(thermometer[scenario] or binary[scenario] or posedge reset_seen)
      if (reset_seen)
        seen_unknown[scenario] |= unknown_mask({thermometer[scenario], binary[scenario]});
  end

  function automatic logic [13:0] unknown_mask(input logic [13:0] outputs);
    logic [13:0] mask;
    for (int bit_index = 0; bit_index < 14; bit_index++)
      mask[bit_index] = outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1;
    return mask;
  endfunction

  task automatic sample_all();
    for (int scenario = 0; scenario < Scenarios; scenario++)
      seen_unknown[scenario] |= unknown_mask({thermometer[scenario], binary[scenario]});
    checks++;
  endtask

  function automatic logic random_level();
    case ($unsigned($random(seed)) % 4)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  initial begin
    #(TimeLimit);
    $display("logic_reset_tb: simulated time limit of %0.0f ns reached", TimeLimit);
    $fatal(1, "logic_reset_tb did not finish");
  end

  initial begin
    int unknown_bits;

    // apply the start levels, one combination a scenario
    for (int scenario = 0; scenario < Scenarios; scenario++) begin
      code[scenario] = {10{StartLevel[scenario % Levels]}};
      update[scenario] = StartLevel[(scenario / Levels) % Levels];
      reset_n[scenario] = ResetStartLevel[scenario / (Levels * Levels)];
      seen_unknown[scenario] = '0;
    end
    $display("logic_reset_tb: %0d scenarios, D and UPDATE from x, z, 0 or 1, RST_N from x, z or 1",
             Scenarios);

    // assert RST_N in every scenario
    #(AssertAt);
    for (int scenario = 0; scenario < Scenarios; scenario++) reset_n[scenario] = 1'b0;

    // start watching once the clear has been scheduled and applied
    #(Settle);
    reset_seen = 1'b1;
    $display("logic_reset_tb: RST_N asserted at %0.1f ns", $realtime);

    // move D and UPDATE through every level while RST_N is held
    sample_all();
    while ($realtime < ReleaseAt - Step) begin
      #(Step);
      for (int scenario = 0; scenario < Scenarios; scenario++) begin
        for (int bit_index = 0; bit_index < 10; bit_index++)
          code[scenario][bit_index] = random_level();
        update[scenario] = random_level();
      end
      #(Step / 2);
      sample_all();
    end

    // release RST_N with UPDATE still, and keep D moving
    for (int scenario = 0; scenario < Scenarios; scenario++) reset_n[scenario] = 1'b1;
    $display("logic_reset_tb: RST_N released at %0.1f ns with UPDATE still", $realtime);
    while ($realtime < EndAt) begin
      #(Step);
      for (int scenario = 0; scenario < Scenarios; scenario++)
        code[scenario] = $random(seed);
      #(Step / 2);
      sample_all();
    end

    // count output bits that were ever unknown
    unknown_bits = 0;
    for (int scenario = 0; scenario < Scenarios; scenario++) begin
      for (int bit_index = 0; bit_index < 14; bit_index++)
        unknown_bits += seen_unknown[scenario][bit_index];
      if (seen_unknown[scenario] != '0)
        $display("logic_reset_tb: start D %b UPDATE %b RST_N %b gives unknown T,B bits %b",
                 StartLevel[scenario % Levels], StartLevel[(scenario / Levels) % Levels],
                 ResetStartLevel[scenario / (Levels * Levels)], seen_unknown[scenario]);
    end

    if (unknown_bits == 0) $display("logic_reset_tb: passed");
    else $display("logic_reset_tb: failed, %0d output bits unknown after reset", unknown_bits);
    $display("logic_reset_tb: finished at %0.1f ns", $realtime);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_bits);
    $finish;
  end

endmodule
