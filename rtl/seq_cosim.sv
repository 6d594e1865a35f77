// Co-simulation view of seq

`timescale 1ns / 1ps

module seq_cosim (
  input  logic clk,
  input  logic en,
  input  logic rst_n,
  input  logic gclk_in,
  output logic released,
  output logic gate,
  output logic fault,
  output logic ready
);

  logic pd, rst, valid, gclk;

  seq core (.clk, .en, .rst_n, .pd, .rst, .valid, .gclk);

  // Hand the flops that drive transistor cells out to ngspice
  assign released = core.released;
  assign gate = core.sync[1];
  assign fault = core.fault;
  assign ready = valid;

  // Report progress every 16 gated cycles, because a whole-modulator run
  // takes an hour and ngspice prints nothing until it ends. The flush
  // matters because ngspice's output is a file or a pipe.
  int cycles = 0;

  always @(posedge gclk_in) begin
    cycles++;
    if (cycles % 16 == 0) begin
      $display("progress: gated cycle %0d at %0.2f us", cycles, $realtime / 1000.0);
      $fflush;
    end
  end

endmodule

// The clock gate runs in transistors, so its output comes back in
module sg13g2_lgcp_1 (output logic GCLK, input logic CLK, input logic GATE);
  assign GCLK = seq_cosim.gclk_in;
endmodule

// The pd gate runs in transistors too, so this copy drives nothing
module sg13g2_nand3b_1 (output logic Y, input logic A_N, B, C);
  assign Y = ~(~A_N & B & C);
endmodule
