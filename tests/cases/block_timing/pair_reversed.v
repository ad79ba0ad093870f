module pair (clk, d, q);
 input clk;
 input d;
 output q;

 wire first_q;
 wire middle;
 wire second_d;

 sg13g2_dfrbpq_1 short_path (.RESET_B(1'b1), .D(first_q), .Q(), .CLK(clk));
 sg13g2_dfrbpq_1 second (.RESET_B(1'b1), .D(second_d), .Q(q), .CLK(clk));
 sg13g2_inv_1 stage2 (.A(middle), .Y(second_d));
 sg13g2_inv_1 stage1 (.A(first_q), .Y(middle));
 sg13g2_dfrbpq_1 first (.RESET_B(1'b1), .D(d), .Q(first_q), .CLK(clk));
endmodule
