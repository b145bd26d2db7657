// Band search with the loop open and the DAC at mid code. A binary search from band 8 counts the
// tap over 64 reference cycles at bands 8, 8±4, ±2 and ±1, moving up while the count is below its
// target of 4·N. The neighbour across the target is then counted over 128 cycles, and the band
// whose count lies nearer its own target is kept (ties keep the binary search's band).

module bandsearch (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [24:0] n_ratio,        // N in 2^-20
    output logic [3:0]  band,
    output logic        count_request,
    output logic [11:0] gate_cycles,
    input  logic        count_done,
    input  logic [13:0] count,
    output logic        done
);

    localparam int SETTLE = 16;

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} state_t;
    state_t state;

    logic [4:0]  settle_count;
    logic [2:0]  step;              // 4, 2, 1, then 0 for the last binary count
    logic        neighbour;         // counting the neighbour over 128 cycles
    logic [3:0]  search_band;
    logic [32:0] search_distance;

    // Distances to the target in 2^-17 counts: a 64-cycle count against 4·N is doubled so that it
    // weighs like a 128-cycle count against 8·N.
    logic [32:0] scaled_count, distance;
    logic        below;
    assign scaled_count = neighbour ? {2'b0, count, 17'b0} : {1'b0, count, 18'b0};
    assign below = scaled_count < {8'b0, n_ratio};
    assign distance = below ? {8'b0, n_ratio} - scaled_count : scaled_count - {8'b0, n_ratio};

    assign gate_cycles = neighbour ? 12'd128 : 12'd64;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            band <= 4'd8;
            settle_count <= '0;
            step <= 3'd4;
            neighbour <= 1'b0;
            search_band <= 4'd8;
            search_distance <= '0;
            count_request <= 1'b0;
            done <= 1'b0;
        end else begin
            count_request <= 1'b0;
            done <= 1'b0;

            case (state)
                IDLE:
                    if (start) begin
                        band <= 4'd8;
                        step <= 3'd4;
                        neighbour <= 1'b0;
                        settle_count <= '0;
                        state <= SETTLING;
                    end

                SETTLING:
                    if (settle_count == 5'(SETTLE - 1)) begin
                        count_request <= 1'b1;
                        state <= COUNTING;
                    end else begin
                        settle_count <= settle_count + 5'd1;
                    end

                COUNTING:
                    if (count_done) begin
                        settle_count <= '0;
                        if (neighbour) begin
                            if (distance >= search_distance)
                                band <= search_band;
                            state <= IDLE;
                            done <= 1'b1;
                        end else if (step != 3'd0) begin
                            band <= below ? band + 4'(step) : band - 4'(step);
                            step <= step >> 1;
                            state <= SETTLING;
                        end else if (below && band == 4'd15) begin
                            state <= IDLE;
                            done <= 1'b1;
                        end else begin
                            search_band <= band;
                            search_distance <= distance;
                            band <= below ? band + 4'd1 : band - 4'd1;
                            neighbour <= 1'b1;
                            state <= SETTLING;
                        end
                    end

                default:
                    state <= IDLE;
            endcase
        end
    end

endmodule
