// Plain Icarus run of the d_cosim wrapper for comparison with the ngspice run.
`timescale 1ps / 1ps

module cosim_bench #(
    parameter int N = 15,
    parameter int K0 = 524288,
    parameter int SPREAD = 1
);
  logic [0:0] clock = 1'b0;
  wire [0:0] mod;
  integer cycles;

  dsm_cosim #(.N(N), .K0(K0), .SPREAD(SPREAD)) dut (.clock(clock), .outputs(mod));

  // The bit that each rising edge launches, read at the falling edge after it
  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
    #1 $display("start %b", mod);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      #1999 clock = 1'b1;
      #2000 clock = 1'b0;
      $display("%b %0d", mod, dut.k);
    end
    $finish;
  end
endmodule
