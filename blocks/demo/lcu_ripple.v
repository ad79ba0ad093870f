// ----------------------------------------------------------------------------
// lcu_ripple.v   Carry lookahead unit mapped as a ripple chain
// ----------------------------------------------------------------------------

(* techmap_celltype = "$lcu" *)
module _vusa_lcu_ripple (P, G, CI, CO);
    parameter WIDTH = 2;

    input  [WIDTH-1:0] P, G;
    input              CI;
    output [WIDTH-1:0] CO;

    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : chain
            if (i == 0)
                assign CO[i] = G[i] | (P[i] & CI);
            else
                assign CO[i] = G[i] | (P[i] & CO[i-1]);
        end
    endgenerate
endmodule
