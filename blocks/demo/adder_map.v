// ----------------------------------------------------------------------------
// adder_map.v   Yosys full adders onto vusa_fa_mirror_1 slices
// ----------------------------------------------------------------------------

// extract_fa places its inversions as NOT cells outside the $fa, so every $fa
// is a plain sum (Y) and carry (X) of A, B and C.

(* techmap_celltype = "$fa" *)
module _vusa_fa_mirror (A, B, C, X, Y);
    parameter WIDTH = 1;

    parameter _TECHMAP_CONSTVAL_A_ = {WIDTH{1'bx}};
    parameter _TECHMAP_CONSTVAL_B_ = {WIDTH{1'bx}};
    parameter _TECHMAP_CONSTVAL_C_ = {WIDTH{1'bx}};

    (* force_downto *) input  [WIDTH-1:0] A, B, C;
    (* force_downto *) output [WIDTH-1:0] X, Y;

    genvar i;

    // A bit with a constant input stays as gates, which abc then places on
    // kit cells. This covers the half adders of extract_fa (C tied low),
    // because a slice with CI tied low, though correct, takes 49.0 um2
    // against 23.6 um2 for the kit's xor2 and and2 in the typical Liberty.
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : position
            if (_TECHMAP_CONSTVAL_A_[i] !== 1'bx || _TECHMAP_CONSTVAL_B_[i] !== 1'bx ||
                _TECHMAP_CONSTVAL_C_[i] !== 1'bx) begin : gates
                assign Y[i] = A[i] ^ B[i] ^ C[i];
                assign X[i] = (A[i] & B[i]) | (C[i] & (A[i] | B[i]));
            end else begin : slice
                vusa_fa_mirror_1 adder (
                    .A  (A[i]),
                    .B  (B[i]),
                    .CI (C[i]),
                    .S  (Y[i]),
                    .CO (X[i])
                );
            end
        end
    endgenerate
endmodule
