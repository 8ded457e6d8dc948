`timescale 1ns / 1ps

module nicbuf_ctrl_reset_tb;

  logic       en, range;
  logic [3:0] trim;
  logic       bias_en, bias_enb, lo, lob;
  logic [3:0] tb, ltb;

  nicbuf_ctrl dut (.*);

  logic [3:0] levels = 4'bxz01;
  int unknown = 0;
  int cases = 0;

  task automatic check(input string when);
    logic [11:0] gates;
    gates = {bias_en, bias_enb, lo, lob, tb, ltb};
    cases++;
    for (int bit_index = 0; bit_index < 12; bit_index++)
      if ($isunknown(gates[bit_index])) begin
        unknown++;
        $display("unknown: %s, en=%b range=%b trim=%b, gates %b", when, en, range, trim, gates);
      end
  endtask

  initial begin
    // disabled, every other pin at x, z, 0 or 1 on its own
    en = 0;
    for (int pattern = 0; pattern < 1024; pattern++) begin
      range = levels[pattern % 4];
      for (int bit_index = 0; bit_index < 4; bit_index++)
        trim[bit_index] = levels[(pattern >> (2 * bit_index + 2)) % 4];
      #5;
      check("while disabled");
    end

    // enable rises on defined pins
    for (int pattern = 0; pattern < 32; pattern++) begin
      en = 0;
      range = 1'bx;
      trim = 4'bzxzx;
      #5;
      check("before enable");
      {range, trim} = 5'(pattern);
      #5;
      en = 1;
      #5;
      check("after enable");
      #20;
      check("enabled");
    end

    $display("cases = %0d", cases);
    $display("unknown_after_reset = %0d", unknown);
    $finish;
  end

endmodule
