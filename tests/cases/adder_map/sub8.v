// ----------------------------------------------------------------------------
// sub8.v   Eight-bit subtractor with borrow out
// ----------------------------------------------------------------------------

// The difference is one bit wider than the operands, so its top bit is the
// borrow.
module sub8 (a, b, d);
    input  [7:0] a, b;
    output [8:0] d;

    assign d = a - b;
endmodule
