// Deliberate test bug: the port list and the generate loop are cut short.
// ----------------------------------------------------------------------------
// garbled_map.v   Adder map that does not parse
// ----------------------------------------------------------------------------

(* techmap_celltype = "$fa" *)
module _vusa_fa_garbled (A, B, C, X
    parameter WIDTH = 1;

    (* force_downto *) input  [WIDTH-1:0] A, B, C;
    (* force_downto *) output [WIDTH-1:0] X, Y;

    genvar i;

    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : position
            vusa_fa_mirror_1 adder (.A(A[i]), .B(B[i]), .CI(C[i]), .S(Y[i]
endmodule
