`timescale 1ns / 1ps

module trim_reg_tb;

  localparam time HALF = 10ns;  // sclk at 50 MHz
  localparam real TOLERANCE = 1e-9;  // share of one mid-code step

  logic       rst_n;
  logic       sclk = 1'b0;
  logic       sdi = 1'b0;
  logic       sen = 1'b1;
  logic [5:0] t;
  real        imbalance;
  logic       known;

  int checks = 0;
  int failures = 0;
  real previous;

  ktm_trim_reg dut (.*);
  ktm_load_model load (.t, .imbalance, .known);

  // CHECKS
  function automatic void fail(string what);
    failures++;
    $display("FAIL at %0t ps: %s", $time, what);
  endfunction

  function automatic real expected_imbalance(int code);
    real x = code + 0.5;
    return -(load.trim_lin * x + load.trim_cub * x * x * x);
  endfunction

  function automatic void check_code(int code, string what);
    logic [5:0] word = 6'(code + 32);
    real expected = expected_imbalance(code);

    checks++;
    if (t !== word)
      fail($sformatf("%s: t = %b, expected %b for code %0d", what, t, word, code));
    checks++;
    if (!known)
      fail($sformatf("%s: the load model sees an unknown word %b", what, t));
    else if ((imbalance - expected) ** 2 > (TOLERANCE * load.trim_lin) ** 2)
      fail($sformatf("%s: imbalance %.9e, expected %.9e for code %0d", what, imbalance, expected, code));
  endfunction

  // Rising codes must lower the imbalance by the model's own step, falling codes raise it.
  function automatic void check_step(int code, int last, real last_imbalance);
    real step = imbalance - last_imbalance;
    real expected = expected_imbalance(code) - expected_imbalance(last);

    checks++;
    if ((code > last) ? (step >= 0.0) : (step <= 0.0))
      fail($sformatf("step from code %0d to %0d is %.6e, not monotonic", last, code, step));
    else if ((step - expected) ** 2 > (TOLERANCE * load.trim_lin) ** 2)
      fail($sformatf("step from code %0d to %0d is %.9e, expected %.9e", last, code, step, expected));
  endfunction

  // FRAMES
  // sen falls half a period before the first rising edge of sclk, sdi changes on falling edges,
  // and sen rises half a period after the last rising edge, with sclk then stopped low.
  task automatic frame(input logic [15:0] bits, input int length);
    sen = 1'b0;
    for (int i = length - 1; i >= 0; i--) begin
      sdi = bits[i];
      #HALF sclk = 1'b1;
      #HALF sclk = 1'b0;
    end
    if (length == 0) #(2 * HALF);
    sen = 1'b1;
    sdi = 1'b0;
    #(2 * HALF);
  endtask

  task automatic load_code(int code);
    if (code < -32 || code > 31) $fatal(1, "trim_reg_tb: code %0d is outside -32..+31", code);
    frame(16'(6'(code)), 6);
  endtask

  // sclk running while sen is high must be ignored
  task automatic idle_clocks(int count);
    for (int i = 0; i < count; i++) begin
      sdi = ~sdi;
      #HALF sclk = 1'b1;
      #HALF sclk = 1'b0;
    end
    sdi = 1'b0;
    #(2 * HALF);
  endtask

  initial begin
    #1ms $fatal(1, "trim_reg_tb: time-out");
  end

  initial begin
    // RESET
    // rst_n starts unknown and falls at 1 ns, as at power-up, so the flip-flops see its edge.
    #1ns rst_n = 1'b0;
    #(3 * HALF);
    check_code(0, "during reset");
    rst_n = 1'b1;
    #(3 * HALF);
    check_code(0, "after reset");

    // ALL CODES, RISING THEN FALLING
    for (int code = -32; code <= 31; code++) begin
      previous = imbalance;
      load_code(code);
      check_code(code, "rising");
      if (code > -32) check_step(code, code - 1, previous);
    end
    for (int code = 31; code >= -32; code--) begin
      previous = imbalance;
      load_code(code);
      check_code(code, "falling");
      if (code < 31) check_step(code, code + 1, previous);
    end

    // FRAMES THAT MUST LEAVE THE CODE
    // Each rejected frame is followed by a good one, which shows that it left no count behind. A
    // bit counter that wrapped at 8 would take the 14-bit frame.
    load_code(13);
    frame(16'b10101, 5);
    check_code(13, "after a 5-bit frame");
    load_code(-7);
    check_code(-7, "6-bit frame after a 5-bit frame");
    frame(16'b0110101, 7);
    check_code(-7, "after a 7-bit frame");
    load_code(22);
    check_code(22, "6-bit frame after a 7-bit frame");
    frame(16'b0, 0);
    check_code(22, "after an empty frame");
    load_code(-30);
    check_code(-30, "6-bit frame after an empty frame");
    frame(16'b11001100110011, 14);
    check_code(-30, "after a 14-bit frame");
    idle_clocks(6);
    check_code(-30, "after six clocks with sen high");
    load_code(5);
    check_code(5, "6-bit frame after clocks with sen high");

    // RESET DURING A FRAME
    // Three bits are shifted, reset is pulsed between clock edges, and three more bits follow
    // before sen closes, so the register must hold code 0 at the end.
    load_code(-19);
    sen = 1'b0;
    for (int i = 0; i < 3; i++) begin
      sdi = 1'b1;
      #HALF sclk = 1'b1;
      #HALF sclk = 1'b0;
    end
    #3ns rst_n = 1'b0;
    #1ns check_code(0, "1 ns into a reset during a frame");
    #(HALF) rst_n = 1'b1;
    for (int i = 0; i < 3; i++) begin
      sdi = 1'b1;
      #HALF sclk = 1'b1;
      #HALF sclk = 1'b0;
    end
    sen = 1'b1;
    #(2 * HALF);
    check_code(0, "after a frame cut by reset");
    load_code(-1);
    check_code(-1, "6-bit frame after reset");
    #(2 * HALF) rst_n = 1'b0;
    #1ns check_code(0, "reset with sen high");
    rst_n = 1'b1;

    $display("SUMMARY trim_reg_tb checks=%0d failures=%0d", checks, failures);
    $finish;
  end

endmodule
