`timescale 1ns / 1ps

module trim_reg_reset_tb;

  logic       rst_n;
  logic       sclk = 1'b0;
  logic       sdi = 1'b0;
  logic       sen = 1'b1;
  logic [5:0] t;
  int         unknown = 0;

  ktm_trim_reg dut (.*);

  function automatic int unknown_bits(logic [5:0] value);
    int count = 0;
    for (int i = 0; i < 6; i++) count += $isunknown(value[i]);
    return count;
  endfunction

  // rst_n starts unknown and falls at 1 ns, as at power-up. Outputs are sampled once with reset
  // applied and once after its release, before any frame.
  initial begin
    #1ns rst_n = 1'b0;
    #20ns unknown += unknown_bits(t);
    $display("reset applied: t = %b", t);
    rst_n = 1'b1;
    #20ns unknown += unknown_bits(t);
    $display("reset released: t = %b", t);
    $display("SUMMARY trim_reg_reset_tb samples=2 unknown=%0d", unknown);
    $finish;
  end

endmodule
