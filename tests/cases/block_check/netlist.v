module case_block (clk, a, b, c, s, co);
 input clk;
 input a;
 input b;
 input c;
 output s;
 output co;

 wire n1;

 vusa_tap_1 TAP_1 ();
 vusa_tap_1 TAP_2 ();
 vusa_fa_mirror_1 \bit[0].fa  (.CO(co),
    .S(n1),
    .A(a),
    .B(b),
    .CI(c));
 vusa_fa_mirror_1 bit1 (.CO(),
    .S(),
    .A(a),
    .B(b),
    .CI(c));
 vusa_latch_c2mos_1 hold (.D(n1),
    .CLK(clk),
    .QN(s));
 sg13g2_inv_1 vusa_named_kit_cell (.A(a),
    .Y());
endmodule
