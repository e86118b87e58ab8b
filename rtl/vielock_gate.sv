`timescale 1ps/1ps
// Latch-based clock gate, the kit's integrated cell in synthesis.
module vielock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate_cell (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  logic enable_held;

  always_latch
    if (!clk)
      enable_held <= enable;

  assign gated = clk & enable_held;
`endif

endmodule
