// MASH-1-1-1 modulator for the divider ratio.
// Three 20-bit accumulators run in one cycle, each adding the residue of the stage before, and
// the carries are combined as c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, so the ratio swings from
// n_int - 3 to n_int + 4 with a mean of exactly n_int + frac / 2^20. In integer mode the
// accumulators and delayed carries are cleared and the ratio is n_int. Until the first update
// after reset the ratio shows n_int, so the divider's first cycle is not cut short.

module mash111 (
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic [4:0]  n_int,
    input  logic [19:0] frac,
    input  logic        frac_en,
    output logic [4:0]  ratio
);

    logic [19:0] stage1, stage2, stage3;
    logic carry2_d, carry3_d, carry3_dd;
    logic running;
    logic [4:0] ratio_q;

    assign ratio = running ? ratio_q : n_int;

    // accumulator chain
    logic [20:0] sum1, sum2, sum3;
    assign sum1 = {1'b0, stage1} + {1'b0, frac};
    assign sum2 = {1'b0, stage2} + {1'b0, sum1[19:0]};
    assign sum3 = {1'b0, stage3} + {1'b0, sum2[19:0]};

    // error cancellation
    logic signed [3:0] offset;
    assign offset = $signed({3'b0, sum1[20]})
                  + $signed({3'b0, sum2[20]}) - $signed({3'b0, carry2_d})
                  + $signed({3'b0, sum3[20]}) - $signed({2'b0, carry3_d, 1'b0})
                  + $signed({3'b0, carry3_dd});

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            stage1 <= '0;
            stage2 <= '0;
            stage3 <= '0;
            carry2_d <= 1'b0;
            carry3_d <= 1'b0;
            carry3_dd <= 1'b0;
            ratio_q <= '0;
            running <= 1'b0;
        end else if (!frac_en) begin
            stage1 <= '0;
            stage2 <= '0;
            stage3 <= '0;
            carry2_d <= 1'b0;
            carry3_d <= 1'b0;
            carry3_dd <= 1'b0;
            ratio_q <= n_int;
            running <= 1'b1;
        end else begin
            stage1 <= sum1[19:0];
            stage2 <= sum2[19:0];
            stage3 <= sum3[19:0];
            carry2_d <= sum2[20];
            carry3_d <= sum3[20];
            carry3_dd <= carry3_d;
            ratio_q <= n_int + 5'(offset);
            running <= 1'b1;
        end
    end

endmodule
