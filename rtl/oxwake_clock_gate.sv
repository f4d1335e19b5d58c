// Oxwake clock gate
`timescale 1ns / 1ps

module oxwake_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);
  logic enable_latched;

  // Latch the enable while the clock is low so the gated clock never glitches
  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;
endmodule
