// Integral path of the loop: a saturating accumulator driven by the bang-bang detector.
// Each div_clk update adds or takes k_I (in 2^-10 DAC LSB) according to `late`, which is
// registered first, and a first-order sigma-delta on the registered accumulator carries its ten
// fractional bits onto the DAC LSB. A decision therefore reaches the code three updates after the
// div edge that made it. After loop closure and after every feed-forward add, k_I runs sixteen
// times larger until `late` first reverses, with reversals in the first 64 updates ignored. After
// a feed-forward that lands with `dither` set (fractional mode) the first 512 are ignored: there
// `late` follows the modulator's phase dither of about two VCO cycles and reverses from the first
// updates, while the detector's mean decision, and with it the integral path, is about a hundred
// times weaker, so the feed-forward's residue of a few LSB would take tens of us at tracking gain.
// A loop closed with `track` set while it was open starts in tracking gear instead.

module integ #(
    parameter logic [9:0] RESET_CODE = 10'd512,
    parameter bit         SHOW_PRESET = 1'b1
) (
    input  logic               div_clk,
    input  logic               rst_n,
    input  logic               late,
    input  logic               closed,
    input  logic               track,
    input  logic               freeze,
    input  logic [9:0]         preset,
    input  logic [7:0]         ki,
    input  logic               ff_valid,
    input  logic signed [20:0] ff_delta,
    input  logic               dither,          // the modulator runs, taken with ff_valid
    output logic [9:0]         code,
    output logic               gear_high
);

    localparam int FRACTION = 10;
    localparam int WIDTH = 10 + FRACTION;
    localparam int HOLD = 64;
    localparam int HOLD_DITHERED = 512;     // 10.2 us at 50 MHz: about three time constants of
                                            // the high gear against the dithered detector
    localparam logic [WIDTH-1:0] FULL = '1;

    logic late_q;
    logic [WIDTH-1:0] accumulator;
    logic [FRACTION-1:0] error;
    logic [9:0] hold_count;
    logic hold_long;                        // the hold after a feed-forward in fractional mode
    logic late_previous;
    logic running;

    // code_q holds the code XOR RESET_CODE, so that every bit resets to 0. The kit's set flops
    // are about 0.35 ns slower from clock to output at the slow corner, which the 3 ns to the
    // DAC pins can't spare.
    logic [9:0] code_q, code_register;
    assign code_register = code_q ^ RESET_CODE;

    // The first update loads the preset. A top whose preset is an input from reset shows it
    // until then; a top that drives pins from the register alone resets it to the preset that
    // is in force until that update.
    generate
        if (SHOW_PRESET) begin : shown
            assign code = running ? code_register : preset;
        end else begin : registered
            assign code = code_register;
        end
    endgenerate

    // step size
    logic [11:0] step;
    assign step = gear_high ? {ki, 4'b0} : {4'b0, ki};

    // Next accumulator, saturated. A negative step is added as its complement and a carry, so
    // that no carry chain sits ahead of the adder.
    logic signed [WIDTH+2:0] step_term, feed, sum;
    logic step_carry;
    logic [WIDTH-1:0] accumulator_next;
    assign step_term = freeze ? '0 : late_q ? $signed({11'b0, step}) : ~$signed({11'b0, step});
    assign step_carry = !freeze && !late_q;
    assign feed = ff_valid ? {{2{ff_delta[20]}}, ff_delta} : '0;
    assign sum = $signed({3'b0, accumulator}) + step_term + feed + $signed({22'b0, step_carry});
    assign accumulator_next = sum[WIDTH+2] ? '0 : sum[WIDTH+1:WIDTH] != 2'b0 ? FULL : sum[WIDTH-1:0];

    // sigma-delta onto the DAC LSB
    logic [FRACTION:0] error_sum;
    logic [10:0] code_next;
    assign error_sum = {1'b0, error} + {1'b0, accumulator[FRACTION-1:0]};
    assign code_next = {1'b0, accumulator[WIDTH-1:FRACTION]} + {10'b0, error_sum[FRACTION]};

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            late_q <= 1'b0;
            accumulator <= '0;
            error <= '0;
            code_q <= '0;
            gear_high <= 1'b1;
            hold_count <= '0;
            hold_long <= 1'b0;
            late_previous <= 1'b0;
            running <= 1'b0;
        end else begin
            late_q <= late;
            late_previous <= late_q;
            running <= 1'b1;

            if (!closed || !running) begin
                accumulator <= {preset, {FRACTION{1'b0}}};
                error <= '0;
                code_q <= preset ^ RESET_CODE;
                hold_count <= '0;
                hold_long <= 1'b0;

                // Like the preset, track is taken while open, so it must be set at least one
                // update before closed rises. The step multiplexer then keeps gear_high alone
                // as its select.
                gear_high <= !track;
            end else begin
                accumulator <= accumulator_next;
                error <= error_sum[FRACTION-1:0];
                code_q <= (code_next[10] ? 10'd1023 : code_next[9:0]) ^ RESET_CODE;

                // Freeze stops the integral step and the hold count, but a feed-forward add
                // still applies because the sequencer issues it with the new N.
                if (ff_valid) begin
                    gear_high <= 1'b1;
                    hold_count <= '0;
                    hold_long <= dither;
                end else if (gear_high && !freeze) begin
                    if (hold_count < (hold_long ? 10'(HOLD_DITHERED) : 10'(HOLD)))
                        hold_count <= hold_count + 10'd1;
                    else if (late_q != late_previous)
                        gear_high <= 1'b0;
                end
            end
        end
    end

endmodule
