// -----------------------------------------------------------------------------
// beta_ladder.sv    Power-gated VBETA divider
// -----------------------------------------------------------------------------

module beta_ladder (
    input  real  vr,
    input  logic en_b,
    output real  vbeta
);

  real ratio;

  initial begin
    ratio = model_pkg::value("vbeta_v") / model_pkg::value("vr_v")
            * model_pkg::option("vbeta_scale", 1.0);
  end

  assign vbeta = en_b ? 0.0 : ratio * vr;

endmodule
