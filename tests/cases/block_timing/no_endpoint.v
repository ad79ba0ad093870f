module pair (clk, d, q);
 input clk;
 input d;
 output q;
endmodule
