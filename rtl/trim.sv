// Gain trim and retrim. A calibration counts the tap over 256 reference cycles at DAC codes 256
// and 768, each count starting 16 cycles after its code is applied, and from C1 and
// dC = C2 - C1 computes cp_trim, k_I and the DAC preset by a sequential divider. A retrim after a
// change of N reuses the stored dC for the new cp_trim and k_I and the feed-forward dN·f_ref/K_dac.
// Every result is rounded half away from zero: round(X / (dC·2^s)) = (floor(2|X| / (dC·2^s)) + 1) / 2.

module trim (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               calibrate,
    input  logic               retrim,
    input  logic [24:0]        n_ratio,         // N in 2^-20
    input  logic signed [25:0] n_delta,         // change of N in 2^-20, for a retrim

    // DAC code steps and tap counts
    output logic [9:0]         code,
    input  logic               code_applied,
    output logic               count_request,
    input  logic               count_done,
    input  logic [13:0]        count,

    output logic               done,
    output logic               code_timeout,
    output logic signed [14:0] delta_count,
    output logic [4:0]         cp_trim,
    output logic [7:0]         ki,
    output logic [9:0]         preset,
    output logic signed [20:0] feed_forward,
    output logic               cp_trim_bad,     // outside 4..31
    output logic               preset_low,      // below 64
    output logic               preset_high,     // above 959
    output logic               feed_forward_bad // beyond the integrator's reach
);

    // A = w_c·G·(d2-d1)/((Rp/Rd)·(I_u/I_lsb)·16·f_ref) and B = w_c^2·2^10·G·(d2-d1)/(3·K_bb·16·f_ref),
    // both in 2^-8, so cp_trim = round(A·N/dC) and k_I = round(B·N/dC)
    localparam logic [12:0] PUMP_GAIN = 13'd5271;
    localparam logic [12:0] INTEGRAL_GAIN = 13'd5667;
    localparam logic [9:0]  CODE_LOW = 10'd256;
    localparam logic [9:0]  CODE_HIGH = 10'd768;
    localparam int SETTLE = 16;
    localparam int APPLY_TIMEOUT = 255;

    typedef enum logic [3:0] {
        IDLE, APPLY, SETTLING, COUNTING, DIVIDE_PRESET, DIVIDE_FEED, DIVIDE_CP, DIVIDE_KI, WAIT
    } state_t;
    state_t state;

    logic        second;            // counting at CODE_HIGH
    logic [7:0]  timer;
    logic [13:0] count_low;

    // divider
    logic        divide_start, divide_done, divide_overflow;
    logic [31:0] dividend;
    logic [4:0]  quotient_bits;
    logic [21:0] quotient;
    logic [13:0] divisor;
    assign divisor = delta_count[13:0];

    divide divide (
        .clk,
        .rst_n,
        .start         (divide_start),
        .dividend,
        .divisor,
        .quotient_bits,
        .done          (divide_done),
        .quotient,
        .overflow      (divide_overflow)
    );

    // numerators
    logic [12:0]        n_eighth;
    logic [25:0]        pump_numerator, integral_numerator;
    logic signed [31:0] preset_numerator;
    logic [30:0]        preset_magnitude;
    logic [25:0]        delta_magnitude;
    assign n_eighth = n_ratio[24:12];
    assign pump_numerator = PUMP_GAIN * n_eighth;
    assign integral_numerator = INTEGRAL_GAIN * n_eighth;
    assign preset_numerator = $signed({7'b0, n_ratio}) - $signed({2'b0, count_low, 16'b0});
    assign preset_magnitude = preset_numerator[31] ? 31'(-preset_numerator) : preset_numerator[30:0];
    assign delta_magnitude = n_delta[25] ? 26'(-n_delta) : n_delta;

    logic [24:0] preset_dividend;
    logic [10:0] pump_dividend, integral_dividend;
    assign preset_dividend = preset_magnitude[30:6];
    assign pump_dividend = pump_numerator[25:15];
    assign integral_dividend = integral_numerator[25:15];

    // rounded quotient, (floor(2x) + 1) / 2
    logic [21:0] rounded;
    assign rounded = 22'((23'(quotient) + 23'd1) >> 1);

    always_comb begin
        case (state)
            DIVIDE_PRESET: begin
                dividend = {7'b0, preset_dividend};
                quotient_bits = 5'd11;
            end
            DIVIDE_FEED: begin
                dividend = {2'b0, delta_magnitude, 4'b0};
                quotient_bits = 5'd21;
            end
            DIVIDE_CP: begin
                dividend = {21'b0, pump_dividend};
                quotient_bits = 5'd7;
            end
            default: begin
                dividend = {21'b0, integral_dividend};
                quotient_bits = 5'd10;
            end
        endcase
    end

    assign code = second ? CODE_HIGH : CODE_LOW;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            second <= 1'b0;
            timer <= '0;
            count_low <= '0;
            divide_start <= 1'b0;
            count_request <= 1'b0;
            done <= 1'b0;
            code_timeout <= 1'b0;
            delta_count <= '0;
            cp_trim <= 5'd12;
            ki <= 8'd13;
            preset <= 10'd512;
            feed_forward <= '0;
            cp_trim_bad <= 1'b0;
            preset_low <= 1'b0;
            preset_high <= 1'b0;
            feed_forward_bad <= 1'b0;
        end else begin
            divide_start <= 1'b0;
            count_request <= 1'b0;
            done <= 1'b0;

            case (state)
                IDLE:
                    if (calibrate) begin
                        second <= 1'b0;
                        timer <= '0;
                        code_timeout <= 1'b0;
                        cp_trim_bad <= 1'b0;
                        preset_low <= 1'b0;
                        preset_high <= 1'b0;
                        feed_forward_bad <= 1'b0;
                        state <= APPLY;
                    end else if (retrim) begin
                        cp_trim_bad <= 1'b0;
                        feed_forward_bad <= 1'b0;
                        divide_start <= 1'b1;
                        state <= DIVIDE_FEED;
                    end

                // code step through the crossing, then the settling wait
                APPLY:
                    if (code_applied) begin
                        timer <= '0;
                        state <= SETTLING;
                    end else if (timer == 8'(APPLY_TIMEOUT)) begin
                        code_timeout <= 1'b1;
                        second <= 1'b0;
                        done <= 1'b1;
                        state <= IDLE;
                    end else begin
                        timer <= timer + 8'd1;
                    end

                SETTLING:
                    if (timer == 8'(SETTLE - 1)) begin
                        count_request <= 1'b1;
                        state <= COUNTING;
                    end else begin
                        timer <= timer + 8'd1;
                    end

                COUNTING:
                    if (count_done) begin
                        timer <= '0;
                        if (!second) begin
                            count_low <= count;
                            second <= 1'b1;
                            state <= APPLY;
                        end else begin
                            delta_count <= $signed({1'b0, count}) - $signed({1'b0, count_low});
                            if ($signed({1'b0, count}) <= $signed({1'b0, count_low})) begin
                                second <= 1'b0;
                                done <= 1'b1;
                                state <= IDLE;
                            end else begin
                                divide_start <= 1'b1;
                                state <= DIVIDE_PRESET;
                            end
                        end
                    end

                DIVIDE_PRESET:
                    if (divide_done) begin
                        if (divide_overflow) begin
                            preset_low <= preset_numerator[31];
                            preset_high <= !preset_numerator[31];
                        end else if (preset_numerator[31]) begin
                            preset_low <= rounded > 22'd192;
                            preset <= 10'(11'd256 - 11'(rounded));
                        end else begin
                            preset_high <= rounded > 22'd703;
                            preset <= 10'(11'd256 + 11'(rounded));
                        end
                        divide_start <= 1'b1;
                        state <= DIVIDE_CP;
                    end

                DIVIDE_FEED:
                    if (divide_done) begin
                        feed_forward_bad <= divide_overflow || rounded[21:20] != 2'b0;
                        feed_forward <= n_delta[25] ? -$signed({1'b0, rounded[19:0]}) : $signed({1'b0, rounded[19:0]});
                        divide_start <= 1'b1;
                        state <= DIVIDE_CP;
                    end

                DIVIDE_CP:
                    if (divide_done) begin
                        cp_trim_bad <= divide_overflow || rounded < 22'd4 || rounded > 22'd31;
                        cp_trim <= rounded[4:0];
                        divide_start <= 1'b1;
                        state <= DIVIDE_KI;
                    end

                // The code returns to CODE_LOW as the result leaves, because the sequencer copies
                // it to the DAC from the first cycle of the next calibration.
                DIVIDE_KI:
                    if (divide_done) begin
                        ki <= divide_overflow || rounded > 22'd255 ? 8'd255 : rounded[7:0];
                        second <= 1'b0;
                        done <= 1'b1;
                        state <= IDLE;
                    end

                default:
                    state <= IDLE;
            endcase
        end
    end

endmodule
