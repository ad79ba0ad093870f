// ----------------------------------------------------------------------------
// add5x3.v   Five-bit plus three-bit operand, six-bit sum
// ----------------------------------------------------------------------------

module add5x3 (a, b, s);
    input  [4:0] a;
    input  [2:0] b;
    output [5:0] s;

    assign s = a + b;
endmodule
