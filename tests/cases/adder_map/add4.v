// ----------------------------------------------------------------------------
// add4.v   Four-bit adder with carry in and out
// ----------------------------------------------------------------------------

module add4 (a, b, ci, s, co);
    input  [3:0] a, b;
    input        ci;
    output [3:0] s;
    output       co;

    assign {co, s} = a + b + ci;
endmodule
