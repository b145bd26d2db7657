// Logic of the loop bench's settling run: the transistor loop's co-simulated logic, and the
// feedback divider as a counter of the behavioural ring's edges (a bench fixture, not the IP).
// The counter loads the modulator's ratio at the end of each count, as the divider does on its
// end-of-cycle pulse, and its output rises on that same edge.

module settle_cosim (
    input  logic [7:0]  pins_a,
    input  logic [15:0] pins_b,
    input  logic [26:0] pins_c,
    output logic [16:0] pins_out
);

    // input vector, most significant first: osc, then purtick_cosim's 50 bits
    logic [50:0] pins_in;
    assign pins_in = {pins_a, pins_b, pins_c};

    logic osc;
    logic [15:0] loop_out;
    assign osc = pins_in[50];

    purtick_cosim loop (
        .pins_a (pins_in[49:42]),
        .pins_b (pins_in[41:26]),
        .pins_c (pins_in[25:0]),
        .pins_out (loop_out)
    );

    logic rst_n;
    logic [4:0] ratio;
    assign rst_n = pins_in[47];
    assign ratio = loop_out[5:1];

    // feedback counter
    logic [4:0] count, loaded;
    logic div;

    always_ff @(posedge osc or negedge rst_n) begin
        if (!rst_n) begin
            count <= 5'd1;
            loaded <= 5'd2;
            div <= 1'b0;
        end else if (count <= 5'd1) begin
            count <= ratio;
            loaded <= ratio;
            div <= 1'b1;
        end else begin
            count <= count - 5'd1;
            if (count == {1'b0, loaded[4:1]} + 5'd1)
                div <= 1'b0;
        end
    end

    // output vector, most significant first: code[9:0] ratio[4:0] gear_high div
    assign pins_out = {loop_out, div};

endmodule
