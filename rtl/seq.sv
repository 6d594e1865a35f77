// Wake-up sequencer

module seq (
  input  logic clk,
  input  logic en,
  input  logic rst_n,
  output logic pd,
  output logic rst,
  output logic valid,
  output logic gclk
);

  // Cycle of the gated clock at which rst falls and valid rises
  localparam logic [2:0] RELEASE = 3'd2;
  localparam logic [2:0] READY = 3'd4;

  logic       awake;
  logic [1:0] sync;
  logic [2:0] count;
  logic       unreachable;
  logic       fault;
  logic       released;

  assign awake = en & rst_n;

  // Synchronize the enable
  always_ff @(posedge clk or negedge awake)
    if (!awake)
      sync <= 2'b00;
    else
      sync <= {sync[0], 1'b1};

  // Gate the clock
  sg13g2_lgcp_1 clock_gate (.GCLK(gclk), .CLK(clk), .GATE(sync[1]));

  // Count gated cycles, saturating at READY. The fault flop holds until
  // en or rst_n falls, so that an upset count that comes back into range
  // can't release rst or raise valid without a fresh wake-up.
  assign unreachable = count > READY;

  always_ff @(posedge gclk or negedge awake)
    if (!awake) begin
      count <= 3'd0;
      fault <= 1'b0;
      released <= 1'b0;
      valid <= 1'b0;
    end else begin
      if (count < READY)
        count <= count + 3'd1;
      fault <= fault | unreachable;
      released <= count >= RELEASE && !unreachable && !fault;
      valid <= count == READY && !fault;
    end

  assign rst = ~released;

  // The pd gate is instantiated so that synthesis can't merge it with the
  // reset gate of awake. Its inputs are then en, rst_n and one flop, and pd
  // falls as soon as both inputs are high.
  sg13g2_nand3b_1 power_gate (.Y(pd), .A_N(fault), .B(en), .C(rst_n));

endmodule
