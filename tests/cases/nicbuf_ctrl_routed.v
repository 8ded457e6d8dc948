module nicbuf_ctrl (bias_en,
    bias_enb,
    en,
    lo,
    lob,
    range,
    ltb,
    tb,
    trim);
 output bias_en;
 output bias_enb;
 input en;
 output lo;
 output lob;
 input range;
 output [3:0] ltb;
 output [3:0] tb;
 input [3:0] trim;

 wire net1;
 wire \low[0] ;

 sg13g2_buf_1 input1 (.X(net1),
    .A(en));
 sg13g2_inv_1 _02_ (.A(net1),
    .Y(bias_enb));
 sg13g2_buf_1 output7 (.A(net1),
    .X(bias_en));
 sg13g2_nor2b_1 _03_ (.B_N(net1),
    .A(range),
    .Y(\low[0] ));
 sg13g2_buf_1 output9 (.X(lo),
    .A(\low[0] ));
 sg13g2_inv_1 _04_ (.Y(lob),
    .A(\low[0] ));
 sg13g2_nand2_1 _05_ (.Y(tb[3]),
    .A(net1),
    .B(trim[3]));
 sg13g2_nand2_1 _06_ (.B(trim[2]),
    .A(net1),
    .Y(tb[2]));
 sg13g2_nand2_1 _07_ (.Y(tb[1]),
    .A(net1),
    .B(trim[1]));
 sg13g2_nand2_1 _08_ (.Y(tb[0]),
    .A(net1),
    .B(trim[0]));
 sg13g2_nand2_1 _09_ (.Y(ltb[3]),
    .A(\low[0] ),
    .B(trim[3]));
 sg13g2_nand2_1 _10_ (.Y(ltb[2]),
    .A(\low[0] ),
    .B(trim[2]));
 sg13g2_nand2_1 _11_ (.Y(ltb[1]),
    .A(\low[0] ),
    .B(trim[1]));
 sg13g2_nand2_1 _12_ (.Y(ltb[0]),
    .A(\low[0] ),
    .B(trim[0]));
 sg13g2_decap_4 DECAP_1 ();
 sg13g2_fill_2 FILLER_0 ();
endmodule
