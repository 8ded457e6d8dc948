`timescale 1ns / 1ps

module nicbuf_ctrl (
    input  logic       en,
    input  logic       range,
    input  logic [3:0] trim,
    output logic       bias_en,
    output logic       bias_enb,
    output logic       lo,
    output logic       lob,
    output logic [3:0] tb,
    output logic [3:0] ltb
);

  // enable
  assign bias_en  = en;
  assign bias_enb = ~en;

  // range, low range only while enabled
  assign lo  = en & ~range;
  assign lob = ~lo;

  // trim units, active low because each switch is a pmos with its gate at vss when on
  assign tb  = ~({4{en}} & trim);
  assign ltb = ~({4{lo}} & trim);

endmodule
