// Latch-based clock gate; the flow maps it onto the kit's sky130_fd_sc_hd__dlclkp.
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

  logic enable_latched;

  // transparent while clk is low, so enable may settle anywhere in the high phase
  always_latch
    if (!clk) enable_latched = enable;

  assign gclk = clk & enable_latched;

endmodule
