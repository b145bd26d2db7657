// Frequency monitor. The tap is counted in its own domain while a gate of G reference cycles,
// raised and lowered on ref_clk and synchronised as one bit, is high. The gate's synchronised copy
// returns as `busy`, and once it falls the count is held and read across. Calibration counts take
// priority over the periodic count, which runs whenever the ring runs and is compared with the
// window latched at its own start. A count outside that window, or a tap that stops for 64
// reference cycles, raises a sticky flag that only `clear` lowers.

module monitor (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tap_clk,
    input  logic        tap_rst_n,
    input  logic        enable,
    input  logic        periodic,

    // calibration counts
    input  logic        request,
    input  logic [11:0] request_gate,
    output logic        request_done,
    output logic [13:0] request_count,

    // periodic count
    input  logic [11:0] gate_cycles,
    input  logic [13:0] window_low,
    input  logic [13:0] window_high,
    input  logic        clear,
    output logic [13:0] count,
    output logic [7:0]  measurements,
    output logic        tap_dead,
    output logic        flag
);

    localparam int DEAD_CYCLES = 64;

    // tap domain
    logic        gate, gate_tap, gate_last;
    logic [13:0] tap_count;
    logic [3:0]  activity;

    sync gate_sync_bit (.clk(tap_clk), .rst_n(tap_rst_n), .d(gate), .q(gate_tap));

    // The first counted edge restarts the count at one rather than clearing it a cycle earlier,
    // because only the synchroniser's output may feed logic. The counted edges are the same. The
    // count stays one assignment, since two branches moved the flat synthesis enough to miss setup
    // in mash111.
    always_ff @(posedge tap_clk or negedge tap_rst_n) begin
        if (!tap_rst_n) begin
            gate_last <= 1'b0;
            tap_count <= '0;
            activity <= '0;
        end else begin
            gate_last <= gate_tap;
            activity <= activity + 4'd1;
            if (gate_tap)
                tap_count <= !gate_last ? 14'd1 : tap_count == '1 ? tap_count : tap_count + 14'd1;
        end
    end

    // reference domain
    logic busy, activity_sync, activity_last;
    logic [6:0] quiet;

    sync busy_sync_bit (.clk, .rst_n, .d(gate_tap), .q(busy));
    sync activity_sync_bit (.clk, .rst_n, .d(activity[3]), .q(activity_sync));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            activity_last <= 1'b0;
            quiet <= '0;
        end else begin
            activity_last <= activity_sync;
            if (!enable || activity_sync != activity_last)
                quiet <= '0;
            else if (quiet != 7'(DEAD_CYCLES))
                quiet <= quiet + 7'd1;
        end
    end
    assign tap_dead = quiet == 7'(DEAD_CYCLES);

    typedef enum logic [1:0] {IDLE, GATE, DRAIN} state_t;
    state_t state;

    logic        pending, for_request, seen, aborted;
    logic [11:0] pending_gate, timer;
    logic [13:0] held_count;
    logic [13:0] low_in_force, high_in_force;

    assign count = tap_dead ? '0 : held_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            gate <= 1'b0;
            pending <= 1'b0;
            pending_gate <= '0;
            for_request <= 1'b0;
            seen <= 1'b0;
            aborted <= 1'b0;
            timer <= '0;
            request_done <= 1'b0;
            request_count <= '0;
            held_count <= '0;
            measurements <= '0;
            low_in_force <= '0;
            high_in_force <= '1;
            flag <= 1'b0;
        end else begin
            request_done <= 1'b0;

            // a cause still present raises the flag again below
            if (clear)
                flag <= 1'b0;

            if (request) begin
                pending <= 1'b1;
                pending_gate <= request_gate;
            end

            if (!enable || tap_dead) begin
                // a stopped tap answers every count with zero
                gate <= 1'b0;
                state <= IDLE;
                if (pending || request || (state != IDLE && for_request)) begin
                    pending <= 1'b0;
                    request_done <= 1'b1;
                    request_count <= '0;
                end
                if (enable) begin
                    held_count <= '0;
                    flag <= 1'b1;
                end
            end else begin
                case (state)
                    IDLE:
                        if (!busy && (pending || periodic)) begin
                            gate <= 1'b1;
                            timer <= (pending ? pending_gate : gate_cycles) - 12'd1;
                            for_request <= pending;
                            pending <= 1'b0;
                            seen <= 1'b0;
                            aborted <= 1'b0;
                            low_in_force <= window_low;
                            high_in_force <= window_high;
                            state <= GATE;
                        end

                    GATE: begin
                        seen <= seen || busy;
                        if (request && !for_request) begin
                            // a calibration count cuts the periodic count short
                            gate <= 1'b0;
                            aborted <= 1'b1;
                            state <= DRAIN;
                        end else if (timer == '0) begin
                            gate <= 1'b0;
                            state <= DRAIN;
                        end else begin
                            timer <= timer - 12'd1;
                        end
                    end

                    DRAIN:
                        if (!busy) begin
                            state <= IDLE;
                            if (for_request) begin
                                request_done <= 1'b1;
                                request_count <= seen ? tap_count : '0;
                            end else if (!aborted) begin
                                held_count <= seen ? tap_count : '0;
                                measurements <= measurements + 8'd1;
                                if (!seen || tap_count < low_in_force || tap_count > high_in_force)
                                    flag <= 1'b1;
                            end
                        end

                    default:
                        state <= IDLE;
                endcase
            end
        end
    end

endmodule
