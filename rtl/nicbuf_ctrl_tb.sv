`timescale 1ns / 1ps

module nicbuf_ctrl_tb;

  logic       en, range;
  logic [3:0] trim;
  logic       bias_en, bias_enb, lo, lob;
  logic [3:0] tb, ltb;

  nicbuf_ctrl dut (.*);

  typedef struct packed {
    logic       bias_en;
    logic       bias_enb;
    logic       lo;
    logic       lob;
    logic [3:0] tb;
    logic [3:0] ltb;
  } gates_t;

  typedef enum {OFF, HIGH, LOW} mode_t;

  int failures = 0;
  int checks = 0;
  int vectors = 0;

  // pin table: a unit switch is on (gate low) when its code bit is set
  function automatic gates_t expected(input mode_t mode, input int code);
    gates_t gates;
    case (mode)
      OFF: begin
        gates.bias_en = 0;
        gates.lo = 0;
        gates.tb = 4'd15;
        gates.ltb = 4'd15;
      end
      HIGH: begin
        gates.bias_en = 1;
        gates.lo = 0;
        gates.tb = 4'(15 - code);
        gates.ltb = 4'd15;
      end
      LOW: begin
        gates.bias_en = 1;
        gates.lo = 1;
        gates.tb = 4'(15 - code);
        gates.ltb = 4'(15 - code);
      end
    endcase
    gates.bias_enb = mode == OFF;
    gates.lob = mode != LOW;
    return gates;
  endfunction

  function automatic mode_t mode_of(input int enable, input int high);
    if (enable == 0) return OFF;
    return high ? HIGH : LOW;
  endfunction

  task automatic compare(input string name, input logic got, input logic want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("mismatch: en=%0d range=%0d trim=%0d %s is %b, expected %b", en, range, trim, name, got, want);
    end
  endtask

  task automatic apply(input int index);
    gates_t want;
    logic [3:0] want_tb, want_ltb;
    en = index[5];
    range = index[4];
    trim = index[3:0];
    #5;
    want = expected(mode_of(index[5], index[4]), index[3:0]);
    vectors++;
    compare("bias_en", bias_en, want.bias_en);
    compare("bias_enb", bias_enb, want.bias_enb);
    compare("lo", lo, want.lo);
    compare("lob", lob, want.lob);
    want_tb = want.tb;
    want_ltb = want.ltb;
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      compare($sformatf("tb[%0d]", bit_index), tb[bit_index], want_tb[bit_index]);
      compare($sformatf("ltb[%0d]", bit_index), ltb[bit_index], want_ltb[bit_index]);
    end
  endtask

  // both orders, so that a state held over from the previous vector shows
  initial begin
    for (int index = 0; index < 64; index++) apply(index);
    for (int index = 63; index >= 0; index--) apply(index);
    $display("vectors = %0d", vectors);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
