// Sequential unsigned divider on ref_clk, one quotient bit a cycle. It returns
// floor(dividend / divisor) in quotient_bits bits, and flags an overflow instead when the
// quotient would not fit. The divisor must be nonzero.

module divide (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [31:0] dividend,
    input  logic [13:0] divisor,
    input  logic [4:0]  quotient_bits,
    output logic        done,
    output logic [21:0] quotient,
    output logic        overflow
);

    logic [31:0] remaining;
    logic [14:0] remainder;
    logic [4:0]  bits_left;
    logic        running;

    // the bits above the quotient, and the next partial remainder
    logic [31:0] high;
    logic [15:0] trial;
    assign high = dividend >> quotient_bits;
    assign trial = {remainder, remaining[31]} - {2'b0, divisor};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remaining <= '0;
            remainder <= '0;
            bits_left <= '0;
            running <= 1'b0;
            done <= 1'b0;
            quotient <= '0;
            overflow <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start) begin
                quotient <= '0;
                overflow <= high >= 32'(divisor);
                remainder <= high[14:0];
                remaining <= dividend << (6'd32 - {1'b0, quotient_bits});
                bits_left <= quotient_bits;
                running <= high < 32'(divisor);
                done <= high >= 32'(divisor);
            end else if (running) begin
                remaining <= remaining << 1;
                if (!trial[15]) begin
                    remainder <= trial[14:0];
                    quotient <= {quotient[20:0], 1'b1};
                end else begin
                    remainder <= {remainder[13:0], remaining[31]};
                    quotient <= {quotient[20:0], 1'b0};
                end
                bits_left <= bits_left - 5'd1;
                if (bits_left == 5'd1) begin
                    running <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
