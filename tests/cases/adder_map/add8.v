// ----------------------------------------------------------------------------
// add8.v   Eight-bit adder with carry in and out
// ----------------------------------------------------------------------------

module add8 (a, b, ci, s, co);
    input  [7:0] a, b;
    input        ci;
    output [7:0] s;
    output       co;

    assign {co, s} = a + b + ci;
endmodule
