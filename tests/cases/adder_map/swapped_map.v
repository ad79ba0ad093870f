// Deliberate test bug: sum and carry are swapped, so the Icarus check must fail.
// ----------------------------------------------------------------------------
// swapped_map.v   Adder map with S and CO exchanged
// ----------------------------------------------------------------------------

(* techmap_celltype = "$fa" *)
module _vusa_fa_swapped (A, B, C, X, Y);
    parameter WIDTH = 1;

    (* force_downto *) input  [WIDTH-1:0] A, B, C;
    (* force_downto *) output [WIDTH-1:0] X, Y;

    genvar i;

    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : position
            vusa_fa_mirror_1 adder (
                .A  (A[i]),
                .B  (B[i]),
                .CI (C[i]),
                .S  (X[i]),
                .CO (Y[i])
            );
        end
    endgenerate
endmodule
