// Free-running count of clk_fb edges, carried into clk_ref as a Gray code.
module gray_count #(
    parameter int WIDTH = 12
) (
    input  logic             clk_fb,
    input  logic             fb_reset,
    input  logic             clk_ref,
    input  logic             ref_reset,
    output logic [WIDTH-1:0] count        // binary, clk_ref domain
);

  // FB DOMAIN
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] binary_next;

  assign binary_next = binary + 1'b1;

  always_ff @(posedge clk_fb or posedge fb_reset) begin
    if (fb_reset) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary_next;
      gray <= binary_next ^ (binary_next >> 1);
    end
  end

  // CROSSING: gray into clk_ref through two flops. The bus skew from the gray flops to the
  // first synchronizer stage must stay below one clk_fb period, so that a sample is always
  // one of two neighbouring counts.
  logic [WIDTH-1:0] gray_ref;

  synchronizer #(.WIDTH(WIDTH)) gray_sync (
      .clock(clk_ref),
      .reset(ref_reset),
      .d(gray),
      .q(gray_ref)
  );

  // REF DOMAIN
  logic [WIDTH-1:0] decoded;

  for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : decode
    assign decoded[bit_index] = ^(gray_ref >> bit_index);
  end

  always_ff @(posedge clk_ref or posedge ref_reset) begin
    if (ref_reset)
      count <= '0;
    else
      count <= decoded;
  end

endmodule
