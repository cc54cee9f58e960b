// simulation model of the platform's clock gate, which synthesis maps to sg13g2_lgcp_1.
// the platform's own module passes the clock through unless OPENROAD_CLKGATE is defined,
// and the gated registers of sar_logic hold no enable of their own, so simulations use this.
module OPENROAD_CLKGATE (
  input  logic CK,
  input  logic E,
  output logic GCK
);

  logic enable_latched;

  // enable latched while the clock is low, as in the kit's cell
  always_latch
    if (!CK)
      enable_latched = E;

  assign GCK = CK & enable_latched;

endmodule
