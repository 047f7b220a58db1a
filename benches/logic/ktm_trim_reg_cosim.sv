`timescale 1ns / 1ps

// d_cosim binds one input vector and one output vector, so the register's ports are packed here.
module ktm_trim_reg_cosim (
    input  logic [3:0] pins,  // rst_n, sclk, sdi, sen
    output logic [5:0] word   // T5..T0
);

  ktm_trim_reg register (.rst_n(pins[3]), .sclk(pins[2]), .sdi(pins[1]), .sen(pins[0]), .t(word));

endmodule
