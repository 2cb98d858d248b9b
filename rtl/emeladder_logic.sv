// emeladder update register

module emeladder_logic (
    input  logic [9:0] D,
    input  logic       UPDATE,
    input  logic       RST_N,
    output logic [7:1] T,
    output logic [6:0] B
);

  logic [7:1] thermometer;

  // decode the three MSBs
  always_comb begin
    for (int k = 1; k <= 7; k++) begin
      thermometer[k] = (D[9:7] >= 3'(k));
    end
  end

  // load every switch line together
  always_ff @(posedge UPDATE or negedge RST_N) begin
    if (!RST_N) begin
      T <= '0;
      B <= '0;
    end else begin
      T <= thermometer;
      B <= D[6:0];
    end
  end

endmodule
