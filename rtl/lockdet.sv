// Lock detector. The div_clk domain toggles a marker every 64 div edges and holds, with it, the
// longest run of equal `late` in that interval and the DAC code. On ref_clk the running difference
// between ref edges and 64 times the markers since a reference marker is a slip when it leaves ±1,
// because a marker crossing between the two locked domains reads 63 or 65 edges. Lock rises after
// four clean intervals once integ has left high gear, and a slip or a run over R_loss is then a
// loss. A ref_clk timeout on the markers clears lock and is a loss too.

module lockdet (
    // div_clk domain
    input  logic       div_clk,
    input  logic       div_rst_n,
    input  logic       late,
    input  logic       closed,
    input  logic [9:0] code,

    // ref_clk domain
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       armed,
    input  logic [9:0] run_lock,
    input  logic [9:0] run_loss,
    output logic       lock,
    output logic       loss,
    output logic       timeout,
    output logic [9:0] code_readback,
    output logic       readback_new     // code_readback loaded at the last edge
);

    localparam int MARKER = 64;
    localparam int LOCK_INTERVALS = 4;
    localparam int TIMEOUT = 256;

    // div_clk domain: marker, longest run and the held values
    logic [5:0] edges;
    logic       marker;
    logic       late_last;
    logic [9:0] run, run_peak, run_next, peak_next;
    logic [9:0] held_run, held_code;

    assign run_next = !closed ? '0 : late != late_last ? 10'd1 : run == '1 ? run : run + 10'd1;
    assign peak_next = run_next > run_peak ? run_next : run_peak;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            edges <= '0;
            marker <= 1'b0;
            late_last <= 1'b0;
            run <= '0;
            run_peak <= '0;
            held_run <= '0;
            held_code <= '0;
        end else begin
            edges <= edges + 6'd1;
            late_last <= late;
            run <= run_next;
            if (edges == 6'(MARKER - 1)) begin
                marker <= ~marker;
                held_run <= peak_next;
                held_code <= code;
                run_peak <= run_next;
            end else begin
                run_peak <= peak_next;
            end
        end
    end

    // ref_clk domain. The held values stay put for 64 div cycles after their marker, far longer
    // than the two cycles the marker takes to cross.
    logic        marker_sync, marker_last, arrived;
    logic [8:0]  interval;
    logic        referenced;
    logic [2:0]  clean;
    logic signed [10:0] difference, difference_next;
    logic        slip, long_run, lost_run;

    sync marker_sync_bit (.clk, .rst_n, .d(marker), .q(marker_sync));

    assign arrived = marker_sync != marker_last;
    assign difference_next = difference + $signed({2'b0, interval}) - 11'sd64;
    assign slip = referenced && (difference_next > 11'sd1 || difference_next < -11'sd1);
    assign long_run = held_run > run_lock;
    assign lost_run = held_run > run_loss;
    assign timeout = enable && interval == 9'(TIMEOUT);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            marker_last <= 1'b0;
            interval <= '0;
            referenced <= 1'b0;
            clean <= '0;
            difference <= '0;
            lock <= 1'b0;
            loss <= 1'b0;
            code_readback <= '0;
            readback_new <= 1'b0;
        end else begin
            marker_last <= marker_sync;
            loss <= 1'b0;
            readback_new <= arrived;

            if (arrived)
                code_readback <= held_code;

            if (!enable) begin
                interval <= '0;
                referenced <= 1'b0;
                clean <= '0;
                difference <= '0;
                lock <= 1'b0;
            end else if (timeout) begin
                lock <= 1'b0;
                loss <= 1'b1;
                referenced <= 1'b0;
                clean <= '0;
                interval <= '0;
            end else if (arrived) begin
                interval <= 9'd1;
                if (!referenced) begin
                    referenced <= 1'b1;
                    difference <= '0;
                    clean <= '0;
                end else if (slip) begin
                    // before the gear drops a slip only restarts the count
                    difference <= '0;
                    clean <= '0;
                    lock <= 1'b0;
                    loss <= armed;
                end else begin
                    difference <= difference_next;
                    clean <= long_run ? 3'd0 : clean == 3'(LOCK_INTERVALS) ? clean : clean + 3'd1;
                    if (armed && lost_run) begin
                        loss <= 1'b1;
                        lock <= 1'b0;
                    end else if (armed && !long_run && clean >= 3'(LOCK_INTERVALS - 1)) begin
                        lock <= 1'b1;
                    end
                end
            end else begin
                interval <= interval + 9'd1;
            end
        end
    end

endmodule
