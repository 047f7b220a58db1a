module keitrimmixer_load(ifp, ifn);
  parameter real rl = 0.52k from (0:inf);   // load per side, ohm
  parameter real trim_lin = 3.6234e-4;       // imbalance per code at mid-code
  parameter real trim_cub = 6.01e-9;         // square-law change of the step
  parameter real gain = 3.0;
endmodule
