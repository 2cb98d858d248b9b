// emeladder_logic testbench

`timescale 1ns / 1ps

module logic_tb;

  localparam real Period = 50.0;
  localparam int RandomCycles = 2000;
  localparam int ResetEvery = 16;
  localparam int Reported = 20;
  localparam real TimeLimit = 1.0e6;
  localparam int Seed = 1234;

  logic [9:0] code;
  logic       update;
  logic       reset_n;
  logic [7:1] thermometer;
  logic [6:0] binary;

  logic [7:1] expected_thermometer;
  logic [6:0] expected_binary;

  integer seed = Seed;
  int checks = 0;
  int failures = 0;

  emeladder_logic dut (
      .D(code),
      .UPDATE(update),
      .RST_N(reset_n),
      .T(thermometer),
      .B(binary)
  );

  // reference decoder
  function automatic logic [7:1] decode(input logic [2:0] msb);
    case (msb)
      3'd0: return 7'b0000000;
      3'd1: return 7'b0000001;
      3'd2: return 7'b0000011;
      3'd3: return 7'b0000111;
      3'd4: return 7'b0001111;
      3'd5: return 7'b0011111;
      3'd6: return 7'b0111111;
      3'd7: return 7'b1111111;
      default: return 7'bxxxxxxx;
    endcase
  endfunction

  // reference register, loaded or cleared by the stimulus itself
  task automatic model_load(input logic [9:0] value);
    if (reset_n === 1'b1) begin
      expected_thermometer = decode(value[9:7]);
      expected_binary = value[6:0];
    end
  endtask

  task automatic model_clear();
    expected_thermometer = '0;
    expected_binary = '0;
  endtask

  // compare every output bit, unknowns included
  task automatic check(input string step);
    checks++;
    if (thermometer !== expected_thermometer || binary !== expected_binary) begin
      failures++;
      if (failures <= Reported)
        $display("logic_tb: mismatch at %0.3f ns (%s), D %b: T %b B %b, expected T %b B %b",
                 $realtime, step, code, thermometer, binary,
                 expected_thermometer, expected_binary);
    end
  endtask

  task automatic rise_update();
    update = 1'b1;
    model_load(code);
  endtask

  task automatic assert_reset();
    reset_n = 1'b0;
    model_clear();
  endtask

  // one UPDATE period, D settled long before the edge
  task automatic write_code(input logic [9:0] value);
    code = value;
    #(Period / 2);
    check("hold before edge");
    rise_update();
    #1;
    check("after edge");
    #(Period / 2 - 1);
    update = 1'b0;
  endtask

  // one UPDATE period with D moving shortly before and after the edge
  task automatic write_close(input logic [9:0] value, input real lead, input real lag);
    logic [9:0] after;
    code = $random(seed);
    #(Period / 4);
    check("D moving, low phase");
    #(Period / 4 - lead);
    code = value;
    #(lead / 2);
    check("D set just before edge");
    #(lead / 2);
    rise_update();
    #(lag / 2);
    check("just after edge");
    after = $random(seed);
    if (after == value) after = ~value;
    #(lag / 2);
    code = after;
    #0.01;
    check("D moved just after edge");
    #(Period / 4 - lag - 0.01);
    check("D moved, high phase");
    #(Period / 4);
    update = 1'b0;
    #0.01;
    check("falling edge");
  endtask

  // reset asserted and released between edges while D moves
  task automatic reset_pulse(input real start, input real width);
    #(start);
    assert_reset();
    code = $random(seed);
    #0.01;
    check("reset asserted");
    #(width / 2);
    code = $random(seed);
    #(width / 2);
    check("reset held, D moving");
    reset_n = 1'b1;
    code = $random(seed);
    #0.01;
    check("reset released");
  endtask

  initial begin
    #(TimeLimit);
    $display("logic_tb: simulated time limit of %0.0f ns reached", TimeLimit);
    $fatal(1, "logic_tb did not finish");
  end

  initial begin
    logic [9:0] value;
    real lead;
    real lag;

    code = '0;
    update = 1'b0;
    reset_n = 1'b1;
    model_clear();

    // power-up reset
    $display("logic_tb: power-up reset");
    #1;
    assert_reset();
    #0.01;
    check("power-up reset");
    #(Period / 2);
    reset_n = 1'b1;
    #1;
    check("power-up reset released");
    #(Period / 2);

    // every MSB value, then every code
    $display("logic_tb: every MSB value");
    for (int msb = 0; msb < 8; msb++) write_code({msb[2:0], 7'b1010101});
    for (int msb = 7; msb >= 0; msb--) write_code({msb[2:0], 7'b0101010});
    $display("logic_tb: every code");
    for (int number = 0; number < 1024; number++) write_code(number[9:0]);

    // D moving close to the edge
    $display("logic_tb: %0d random codes from seed %0d with D moving near the edge",
             RandomCycles, Seed);
    for (int cycle = 0; cycle < RandomCycles; cycle++) begin
      value = $random(seed);
      lead = 0.02 + ($unsigned($random(seed)) % 1000) * 0.001;
      lag = 0.02 + ($unsigned($random(seed)) % 1000) * 0.001;
      write_close(value, lead, lag);
      if (cycle % ResetEvery == ResetEvery - 1) begin
        #(Period / 8);
        reset_pulse(Period / 8, Period / 4);
        #(Period / 8);
      end
    end

    // reset while UPDATE is high
    $display("logic_tb: reset around UPDATE");
    write_code(10'h3ff);
    code = 10'h2aa;
    #(Period / 2);
    rise_update();
    #1;
    check("loaded before reset");
    assert_reset();
    #0.01;
    check("reset while UPDATE high");
    #(Period / 8);
    reset_n = 1'b1;
    #0.01;
    check("reset released while UPDATE high");
    #(Period / 4);
    update = 1'b0;
    #(Period / 4);

    // UPDATE edges while reset is held
    assert_reset();
    for (int pulse = 0; pulse < 4; pulse++) begin
      code = $random(seed);
      #(Period / 2);
      rise_update();
      #1;
      check("edge under reset");
      #(Period / 2 - 1);
      update = 1'b0;
    end
    reset_n = 1'b1;
    #(Period / 4);
    check("released after edges under reset");
    write_code(10'h155);
    write_code(10'h000);

    if (failures == 0) $display("logic_tb: passed");
    else $display("logic_tb: failed, %0d of %0d checks mismatched", failures, checks);
    $display("logic_tb: finished at %0.0f ns", $realtime);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
