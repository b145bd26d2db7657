// Sequencer of Purtick on ref_clk. From reset it turns the bias on, starts the ring in band 8 at
// DAC 512 with the loop open, runs the band search and the trim, and closes the loop at the
// trimmed preset. A closed-loop change of N is retrimmed and fed forward when its code stays
// inside 64..959, and relocks through band search otherwise, as does a loss of lock. That range
// test waits for the second DAC code read back since the sequencer last moved the code, so a
// change that follows a feed-forward is judged from where that feed-forward took the DAC. A
// calibration that can't succeed stops in the error state, with the loop open and lock never raised.

module seq (
    input  logic               clk,
    input  logic               rst_n,

    // requests from the registers
    input  logic               enable,
    input  logic               start,
    input  logic               frac_mode,
    input  logic [4:0]         n_int_request,
    input  logic [19:0]        frac_request,

    output logic [3:0]         state_code,
    output logic               bias_en,
    output logic               ring_en,
    output logic               cal_error,
    output logic               calibrating,
    output logic               loop_closed,      // lock detector enable

    // settings for the div_clk domain, sent through the handshake
    output logic               closed,
    output logic [9:0]         preset,
    output logic [7:0]         ki,
    output logic [4:0]         n_int,
    output logic [19:0]        frac,
    output logic               frac_en,
    output logic signed [20:0] feed_forward,
    output logic               feed_forward_event,
    input  logic               applied,

    output logic [4:0]         cp_trim,
    output logic [3:0]         band,

    // band search
    output logic               search_start,
    input  logic [3:0]         search_band,
    input  logic               search_done,

    // trim
    output logic               trim_calibrate,
    output logic               trim_retrim,
    output logic [24:0]        n_ratio,
    output logic signed [25:0] n_delta,
    input  logic [9:0]         trim_code,
    output logic               trim_code_applied,
    input  logic               trim_done,
    input  logic               trim_code_timeout,
    input  logic signed [14:0] trim_delta_count,
    input  logic [4:0]         trim_cp_trim,
    input  logic [7:0]         trim_ki,
    input  logic [9:0]         trim_preset,
    input  logic signed [20:0] trim_feed_forward,
    input  logic               trim_cp_trim_bad,
    input  logic               trim_preset_low,
    input  logic               trim_preset_high,
    input  logic               trim_feed_forward_bad,

    // lock detector
    input  logic               loss,
    input  logic [9:0]         code_readback,
    input  logic               readback_new
);

    localparam int BIAS_CYCLES = 1536;
    localparam int RING_CYCLES = 32;
    localparam int APPLY_TIMEOUT = 255;
    localparam logic [9:0] MID_CODE = 10'd512;

    typedef enum logic [3:0] {
        OFF = 4'd0, BIAS = 4'd1, RING = 4'd2, BAND = 4'd3, TRIM = 4'd4,
        CLOSE = 4'd5, CLOSED = 4'd6, RETRIM = 4'd7, ERROR = 4'd8
    } state_t;
    state_t state;

    logic [10:0] timer;
    logic       step;           // second step of a state: waiting for the handshake or a result
    logic       searching;
    logic       retried;
    logic [3:0] band_chosen;
    logic       n_mode;         // mode of n_ratio
    logic       trimmed;        // the retrim's results are ready
    logic [1:0] readbacks;      // DAC code readbacks since the code was last moved here

    assign state_code = state;
    assign bias_en = state != OFF;
    assign ring_en = state != OFF && state != BIAS;
    assign cal_error = state == ERROR;
    assign calibrating = state == BAND || state == TRIM;
    assign loop_closed = state == CLOSED || state == RETRIM;
    assign band = searching ? search_band : band_chosen;

    // requested N against the N in force, both in 2^-20
    logic [24:0] n_requested, n_applied;
    logic        changed;
    assign n_requested = {n_int_request, frac_mode ? frac_request : 20'b0};
    assign n_applied = {n_int, frac_en ? frac : 20'b0};
    assign changed = n_requested != n_applied || frac_mode != frac_en;

    // the trim's code reaches the DAC once the crossing holds it
    assign trim_code_applied = applied && preset == trim_code;

    // DAC code after the feed-forward, in 2^-10 LSB
    logic signed [21:0] code_after;
    logic               code_inside;
    assign code_after = $signed({2'b0, code_readback, 10'b0}) + 22'(trim_feed_forward);
    assign code_inside = code_after >= 22'sd65536 && code_after < 22'sd983040;

    // A readback's code is held at a div_clk marker and crosses in two or three reference
    // cycles, so the first one after the handshake returns may predate the feed-forward. The
    // second was held 64 div cycles later.
    logic readback_fresh;
    assign readback_fresh = readbacks == 2'd2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            readbacks <= '0;
        else if (!loop_closed || (state == RETRIM && step && applied))
            readbacks <= '0;
        else if (readback_new && !readback_fresh)
            readbacks <= readbacks + 2'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            timer <= '0;
            step <= 1'b0;
            trimmed <= 1'b0;
            searching <= 1'b0;
            retried <= 1'b0;
            band_chosen <= 4'd8;
            closed <= 1'b0;
            preset <= MID_CODE;
            ki <= 8'd13;
            n_int <= 5'd18;
            frac <= '0;
            frac_en <= 1'b0;
            feed_forward <= '0;
            feed_forward_event <= 1'b0;
            cp_trim <= 5'd12;
            n_ratio <= {5'd18, 20'b0};
            n_mode <= 1'b0;
            n_delta <= '0;
            search_start <= 1'b0;
            trim_calibrate <= 1'b0;
            trim_retrim <= 1'b0;
        end else begin
            search_start <= 1'b0;
            trim_calibrate <= 1'b0;
            trim_retrim <= 1'b0;

            if (!enable) begin
                state <= OFF;
                searching <= 1'b0;
                closed <= 1'b0;
                preset <= MID_CODE;
                band_chosen <= 4'd8;
            end else if ((start && state >= BAND) || (loss && loop_closed)) begin
                // relock through band search at the requested N, loop open, DAC at mid code
                state <= BAND;
                step <= 1'b0;
                timer <= '0;
                searching <= 1'b0;
                closed <= 1'b0;
                preset <= MID_CODE;
                band_chosen <= 4'd8;
                n_int <= n_int_request;
                frac <= frac_request;
                frac_en <= 1'b0;
                n_ratio <= n_requested;
                n_mode <= frac_mode;
            end else begin
                case (state)
                    OFF: begin
                        timer <= '0;
                        state <= BIAS;
                    end

                    BIAS:
                        if (timer == 11'(BIAS_CYCLES - 1)) begin
                            timer <= '0;
                            state <= RING;
                        end else begin
                            timer <= timer + 11'd1;
                        end

                    RING:
                        if (timer == 11'(RING_CYCLES - 1)) begin
                            timer <= '0;
                            step <= 1'b0;
                            n_int <= n_int_request;
                            frac <= frac_request;
                            frac_en <= 1'b0;
                            n_ratio <= n_requested;
                            n_mode <= frac_mode;
                            state <= BAND;
                        end else begin
                            timer <= timer + 11'd1;
                        end

                    BAND:
                        if (!step) begin
                            if (applied) begin
                                step <= 1'b1;
                                searching <= 1'b1;
                                search_start <= 1'b1;
                            end else if (timer == 11'(APPLY_TIMEOUT)) begin
                                state <= ERROR;
                            end else begin
                                timer <= timer + 11'd1;
                            end
                        end else if (search_done) begin
                            searching <= 1'b0;
                            band_chosen <= search_band;
                            retried <= 1'b0;
                            step <= 1'b0;
                            trim_calibrate <= 1'b1;
                            state <= TRIM;
                        end

                    TRIM: begin
                        preset <= trim_code;
                        if (trim_done) begin
                            if (trim_code_timeout || trim_delta_count <= 0 || trim_cp_trim_bad) begin
                                state <= ERROR;
                            end else if (trim_preset_low || trim_preset_high) begin
                                // one more trim in the neighbour toward the target
                                if (retried || (trim_preset_high && band_chosen == 4'd15)
                                            || (trim_preset_low && band_chosen == 4'd0)) begin
                                    state <= ERROR;
                                end else begin
                                    retried <= 1'b1;
                                    band_chosen <= trim_preset_high ? band_chosen + 4'd1 : band_chosen - 4'd1;
                                    trim_calibrate <= 1'b1;
                                end
                            end else begin
                                preset <= trim_preset;
                                ki <= trim_ki;
                                cp_trim <= trim_cp_trim;
                                frac_en <= n_mode;
                                timer <= '0;
                                step <= 1'b0;
                                state <= CLOSE;
                            end
                        end
                    end

                    // integ loads a preset only while open, so the preset lands one transfer
                    // ahead of `closed`
                    CLOSE:
                        if (applied) begin
                            closed <= 1'b1;
                            step <= 1'b1;
                            if (step)
                                state <= CLOSED;
                        end else if (timer == 11'(APPLY_TIMEOUT)) begin
                            state <= ERROR;
                        end else begin
                            timer <= timer + 11'd1;
                        end

                    CLOSED:
                        if (changed) begin
                            n_ratio <= n_requested;
                            n_mode <= frac_mode;
                            n_delta <= $signed({1'b0, n_requested}) - $signed({1'b0, n_applied});
                            trim_retrim <= 1'b1;
                            trimmed <= 1'b0;
                            step <= 1'b0;
                            timer <= '0;
                            state <= RETRIM;
                        end

                    RETRIM:
                        if (!step) begin
                            if (trim_done)
                                trimmed <= 1'b1;
                            if ((trim_done || trimmed) && readback_fresh) begin
                                trimmed <= 1'b0;
                                if (trim_cp_trim_bad || trim_feed_forward_bad || !code_inside) begin
                                    state <= BAND;
                                    timer <= '0;
                                    closed <= 1'b0;
                                    preset <= MID_CODE;
                                    band_chosen <= 4'd8;
                                    n_int <= n_ratio[24:20];
                                    frac <= n_ratio[19:0];
                                    frac_en <= 1'b0;
                                end else begin
                                    // new ratio, k_I and feed-forward land at one div_clk update
                                    n_int <= n_ratio[24:20];
                                    frac <= n_ratio[19:0];
                                    frac_en <= n_mode;
                                    ki <= trim_ki;
                                    feed_forward <= trim_feed_forward;
                                    feed_forward_event <= ~feed_forward_event;
                                    step <= 1'b1;
                                end
                            end
                        end else if (applied) begin
                            cp_trim <= trim_cp_trim;
                            step <= 1'b0;
                            state <= CLOSED;
                        end else if (timer == 11'(APPLY_TIMEOUT)) begin
                            state <= BAND;
                            step <= 1'b0;
                            timer <= '0;
                            closed <= 1'b0;
                            preset <= MID_CODE;
                            band_chosen <= 4'd8;
                            frac_en <= 1'b0;
                        end else begin
                            timer <= timer + 11'd1;
                        end

                    ERROR: begin
                        closed <= 1'b0;
                        searching <= 1'b0;
                    end

                    default:
                        state <= OFF;
                endcase
            end
        end
    end

endmodule
