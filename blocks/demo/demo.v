// ----------------------------------------------------------------------------
// demo.v   Pipelined datapath on Vusa slices and kit flip-flops
// ----------------------------------------------------------------------------

module vusa_demo (
    input            clk,
    input      [7:0] a,
    input      [7:0] b,
    input            ci,
    input      [2:0] p,
    input      [2:0] q,
    input            pc,
    output reg [7:0] s,
    output reg       co,
    output reg [2:0] t_n,
    output reg       tc
);

    // Input registers
    reg [7:0] a_reg, b_reg;
    reg       ci_reg;
    reg [2:0] p_reg, q_reg;
    reg       pc_reg;

    always @(posedge clk) begin
        a_reg  <= a;
        b_reg  <= b;
        ci_reg <= ci;
        p_reg  <= p;
        q_reg  <= q;
        pc_reg <= pc;
    end

    // Behavioural adder, left to synthesis
    wire [8:0] total = a_reg + b_reg + ci_reg;

    // Explicit ripple of one slice of each style
    wire [2:0] sum;
    wire [3:0] carry;
    wire [2:0] sum_n;

    assign carry[0] = pc_reg;

    vusa_fa_dpl_1 bit0 (.A(p_reg[0]), .B(q_reg[0]), .CI(carry[0]), .S(sum[0]), .CO(carry[1]));
    vusa_fa_srcpl_1 bit1 (.A(p_reg[1]), .B(q_reg[1]), .CI(carry[1]), .S(sum[1]), .CO(carry[2]));
    vusa_fa_mirror_1 bit2 (.A(p_reg[2]), .B(q_reg[2]), .CI(carry[2]), .S(sum[2]), .CO(carry[3]));

    // Sums held while the clock is low, as between the paper's pipeline stages
    genvar i;
    generate
        for (i = 0; i < 3; i = i + 1) begin : hold
            vusa_latch_c2mos_1 latch (.D(sum[i]), .CLK(clk), .QN(sum_n[i]));
        end
    endgenerate

    // Output registers
    always @(posedge clk) begin
        s   <= total[7:0];
        co  <= total[8];
        t_n <= sum_n;
        tc  <= carry[3];
    end

endmodule
