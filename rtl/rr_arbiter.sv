// Round-robin arbiter whose pointer moves past each granted row.
module rr_arbiter #(
  parameter int N = 64
) (
  input  logic clk, rst_n,
  input  logic [N-1:0] request,
  input  logic take,                      // the grant is used this clock
  output logic valid,
  output logic [$clog2(N)-1:0] index
);

  localparam int W = $clog2(N);

  logic [W-1:0] pointer;

  // FIRST REQUEST AT OR AFTER THE POINTER, ELSE FIRST FROM ZERO
  always_comb begin
    logic found_above, found_any;
    logic [W-1:0] above, any;

    found_above = 1'b0;
    found_any = 1'b0;
    above = '0;
    any = '0;
    for (int row = N - 1; row >= 0; row--) begin
      if (request[row]) begin
        found_any = 1'b1;
        any = W'(row);
        if (W'(row) >= pointer) begin
          found_above = 1'b1;
          above = W'(row);
        end
      end
    end
    valid = found_any;
    index = found_above ? above : any;
  end

  // POINTER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      pointer <= '0;
    else if (take && valid)
      pointer <= (index == W'(N - 1)) ? '0 : index + 1'b1;

endmodule
