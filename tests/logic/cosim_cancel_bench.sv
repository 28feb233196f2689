// Drives dsm_cosim with fb and a reference SKEW ps ahead of it, and prints its outputs after each fb edge.
`timescale 1ps / 1ps

module cosim_cancel_bench #(
    parameter int N = 15,
    parameter int K0 = 524288,
    parameter int SPREAD = 1,
    parameter int CANCEL = 1,
    parameter int GAIN = 248,
    parameter int SKEW = 300,       // fb edge less reference edge
    parameter int CYCLES = 600
);
  localparam int PERIOD = 4000;

  logic fb = 1'b0;
  logic reference = 1'b0;
  wire [CANCEL ? 7 : 0:0] outputs;
  wire [CANCEL ? 1 : 0:0] clock;

  if (CANCEL != 0) begin : both
    assign clock = {reference, fb};
  end else begin : fb_only
    assign clock = fb;
  end

  dsm_cosim #(.N(N), .K0(K0), .SPREAD(SPREAD), .CANCEL(CANCEL), .GAIN(GAIN)) dut (
      .clock(clock), .outputs(outputs));

  initial begin
    #(PERIOD - SKEW);
    forever begin
      reference = 1'b1;
      #(PERIOD / 2) reference = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial begin
    #PERIOD;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      fb = 1'b1;
      #1 $display("%b", outputs);
      #(PERIOD / 2 - 1) fb = 1'b0;
      #(PERIOD / 2);
    end
    $finish;
  end
endmodule
