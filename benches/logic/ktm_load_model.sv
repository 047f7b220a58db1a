`timescale 1ns / 1ps

module ktm_load_model (
    input  logic [5:0] t,
    output real        imbalance,  // (R(IFP) - R(IFN)) / RL
    output logic       known       // no bit of t is X or Z
);

  real rl;        // ohm, load per side
  real trim_lin;  // imbalance per code at mid-code
  real trim_cub;  // square-law change of the step
  real x;

  // LOAD PARAMETERS
  initial begin
    if (!$value$plusargs("rl=%g", rl) || !$value$plusargs("trim_lin=%g", trim_lin)
        || !$value$plusargs("trim_cub=%g", trim_cub))
      $fatal(1, "ktm_load_model: plusargs +rl, +trim_lin and +trim_cub must all be given");
    if (rl <= 0.0 || trim_lin <= 0.0)
      $fatal(1, "ktm_load_model: rl = %g and trim_lin = %g must be positive", rl, trim_lin);
  end

  // IMBALANCE OF THE WORD
  // The IFP bank holds W units and the IFN bank 63 - W, so zero imbalance lies at c = -1/2.
  always @* begin
    known = !$isunknown(t);
    x = $itor(t) - 31.5;
    imbalance = known ? -(trim_lin * x + trim_cub * x * x * x) : 0.0;
  end

endmodule
