// -----------------------------------------------------------------------------
// driver3.sv    Three-level bottom-plate driver
// -----------------------------------------------------------------------------

module driver3 (
    input  logic hi,
    input  logic mid,
    input  real  vr,
    input  real  vbeta,
    output real  out
);

  assign out = hi ? vr : (mid ? vbeta : 0.0);

endmodule
