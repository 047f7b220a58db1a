// Serial register that holds the signed load-trim code of the mixer.
`timescale 1ns / 1ps

module ktm_trim_reg (
    input  logic       rst_n,  // asynchronous, active low
    input  logic       sclk,
    input  logic       sdi,    // sampled on the rising edge of sclk, MSB first
    input  logic       sen,    // frame enable, active low
    output logic [5:0] t       // trim word W = c + 32
);

  // FRAME STATE, CLOCKED BY BOTH EDGES OF SEN
  // sen reaches clock pins only. The shift side learns that a frame is open from these two
  // flip-flops, which differ from the falling edge of sen to its rising edge.
  logic opened;
  logic closed;
  logic in_frame;

  always_ff @(negedge sen or negedge rst_n)
    if (!rst_n) opened <= 1'b0;
    else opened <= ~closed;

  always_ff @(posedge sen or negedge rst_n)
    if (!rst_n) closed <= 1'b0;
    else closed <= opened;

  assign in_frame = opened ^ closed;

  // SHIFT SIDE, CLOCKED BY SCLK
  logic [5:0] shift;
  logic [2:0] count;       // bits in the frame, saturating at 7
  logic       open_mark;   // toggles on the first bit of each frame
  logic       close_mark;  // open_mark as it stood at the last closing edge

  // The bit count is never cleared by sen. A first bit is told by open_mark equal to close_mark,
  // so the update register below and the counter share no reset edge.
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) begin
      shift     <= '0;
      count     <= '0;
      open_mark <= 1'b0;
    end else if (in_frame) begin
      shift <= {shift[4:0], sdi};
      if (open_mark == close_mark) begin
        open_mark <= ~open_mark;
        count     <= 3'd1;
      end else if (count != 3'd7) begin
        count <= count + 3'd1;
      end
    end

  // UPDATE SIDE, CLOCKED BY THE CLOSING EDGE OF SEN
  logic [5:0] code;
  logic       complete;

  assign complete = (open_mark != close_mark) && (count == 3'd6);

  always_ff @(posedge sen or negedge rst_n)
    if (!rst_n) begin
      code       <= '0;
      close_mark <= 1'b0;
    end else begin
      close_mark <= open_mark;
      if (complete) code <= shift;
    end

  // OFFSET-BINARY WORD
  assign t = {~code[5], code[4:0]};

endmodule
