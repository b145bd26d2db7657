// MASH-1-1-1 modulator for the divider ratio.
// Three 20-bit accumulators each add the registered residue of the stage before, so an update
// has one carry chain. The carries are combined as z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3,
// which cancels the errors of the first two stages as the unpipelined MASH does, two updates
// later. The ratio swings from n_int - 3 to n_int + 4 with a mean of exactly n_int + frac / 2^20,
// and integer mode clears the accumulators and holds the ratio at n_int.

module mash111 #(
    parameter logic [4:0] RESET_RATIO = 5'd18,
    parameter bit         SHOW_N_INT = 1'b1
) (
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic [4:0]  n_int,
    input  logic [19:0] frac,
    input  logic        frac_en,
    output logic [4:0]  ratio
);

    logic [19:0] stage1, stage2, stage3;
    logic carry1_d, carry1_dd, carry2_d, carry2_dd, carry3_d, carry3_dd;
    logic running;

    // ratio_q holds the ratio XOR RESET_RATIO, so that every bit resets through a reset flop,
    // which is faster to the pins than a set flop.
    logic [4:0] ratio_q, ratio_register;
    assign ratio_register = ratio_q ^ RESET_RATIO;

    // Until the first update the ratio is n_int, so the divider's first cycle is not cut short.
    // A top that drives the pins from the register alone resets it to the n_int in force then.
    generate
        if (SHOW_N_INT) begin : shown
            assign ratio = running ? ratio_register : n_int;
        end else begin : registered
            assign ratio = ratio_register;
        end
    endgenerate

    // accumulators
    logic [20:0] sum1, sum2, sum3;
    assign sum1 = {1'b0, stage1} + {1'b0, frac};
    assign sum2 = {1'b0, stage2} + {1'b0, stage1};
    assign sum3 = {1'b0, stage3} + {1'b0, stage2};

    // error cancellation, with the last stage's carry added last
    logic [4:0] base;
    assign base = n_int + 5'(carry1_dd) + 5'(carry2_d) - 5'(carry2_dd) - {3'b0, carry3_d, 1'b0}
                + 5'(carry3_dd);

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            stage1 <= '0;
            stage2 <= '0;
            stage3 <= '0;
            {carry1_d, carry1_dd, carry2_d, carry2_dd, carry3_d, carry3_dd} <= '0;
            ratio_q <= '0;
            running <= 1'b0;
        end else if (!frac_en) begin
            stage1 <= '0;
            stage2 <= '0;
            stage3 <= '0;
            {carry1_d, carry1_dd, carry2_d, carry2_dd, carry3_d, carry3_dd} <= '0;
            ratio_q <= n_int ^ RESET_RATIO;
            running <= 1'b1;
        end else begin
            stage1 <= sum1[19:0];
            stage2 <= sum2[19:0];
            stage3 <= sum3[19:0];
            carry1_d <= sum1[20];
            carry1_dd <= carry1_d;
            carry2_d <= sum2[20];
            carry2_dd <= carry2_d;
            carry3_d <= sum3[20];
            carry3_dd <= carry3_d;
            ratio_q <= (base + 5'(sum3[20])) ^ RESET_RATIO;
            running <= 1'b1;
        end
    end

endmodule
