// Multi-bit crossing by hold register and toggle handshake. The destination mirrors source_data:
// when it differs from the held copy and no transfer is open, the source loads the hold register
// and toggles a request. The destination loads the hold register on the synchronised toggle and
// returns it as the acknowledge, so every field of one transfer lands at the same destination edge.

module handshake #(
    parameter int WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic [WIDTH-1:0] source_data,
    output logic             applied,
    input  logic             destination_clk,
    input  logic             destination_rst_n,
    output logic [WIDTH-1:0] destination_data,
    output logic [WIDTH-1:0] destination_next   // what destination_data takes at the next edge
);

    logic [WIDTH-1:0] hold;
    logic request, request_sync, request_seen, acknowledge_sync;
    logic busy;

    // source side
    assign busy = request != acknowledge_sync;
    assign applied = !busy && hold == source_data;

    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            hold <= RESET;
            request <= 1'b0;
        end else if (!busy && source_data != hold) begin
            hold <= source_data;
            request <= ~request;
        end
    end

    sync acknowledge_sync_bit (
        .clk   (source_clk),
        .rst_n (source_rst_n),
        .d     (request_seen),
        .q     (acknowledge_sync)
    );

    // destination side
    sync request_sync_bit (
        .clk   (destination_clk),
        .rst_n (destination_rst_n),
        .d     (request),
        .q     (request_sync)
    );

    // hold is stable from its request toggle until the acknowledge returns
    assign destination_next = request_sync != request_seen ? hold : destination_data;

    always_ff @(posedge destination_clk or negedge destination_rst_n) begin
        if (!destination_rst_n) begin
            destination_data <= RESET;
            request_seen <= 1'b0;
        end else begin
            request_seen <= request_sync;
            destination_data <= destination_next;
        end
    end

endmodule
