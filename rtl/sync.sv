// Two-flop synchroniser for one bit.

module sync (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);

    logic meta;

`ifdef PURTICK_RANDOM_SYNC
    // Simulation only: a change of d less than 20 ps before the capture edge resolves to the old or
    // the new value at random, as the first flop would inside its aperture. Every instance draws
    // on its own, so a bus taken through per-bit synchronisers comes out mixed.
    realtime changed = -1.0;
    always @(posedge d or negedge d) changed = $realtime;
    `define PURTICK_SYNC_CAPTURE (($realtime - changed < 0.02 && $urandom_range(1, 0) == 0) ? meta : d)
`else
    `define PURTICK_SYNC_CAPTURE d
`endif

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta <= 1'b0;
            q <= 1'b0;
        end else begin
            meta <= `PURTICK_SYNC_CAPTURE;
            q <= meta;
        end
    end

    `undef PURTICK_SYNC_CAPTURE

endmodule
