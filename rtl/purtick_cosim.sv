// Logic of the transistor loop run, co-simulated in ngspice through d_cosim.

module purtick_cosim (
    input  logic [7:0]  pins_a,
    input  logic [15:0] pins_b,
    input  logic [25:0] pins_c,
    output logic [15:0] pins_out
);

    // The deck sees one 50-bit input vector, most significant first:
    // div_clk late rst_n closed freeze frac_en track n_int[4:0] frac[19:0] preset[9:0] ki[7:0].
    // It is split into ports of 8, 16 and 26 bits because the Verilator shim of ngspice sets each
    // input bit with a 32-bit shift, which corrupts a port wider than 32 bits. Verilator lists
    // ports by storage size, so this is also the order of d_cosim's inputs (the build checks it).
    logic [49:0] pins_in;
    assign pins_in = {pins_a, pins_b, pins_c};

    logic        div_clk, late, rst_n, closed, freeze, frac_en, track;
    logic [4:0]  n_int;
    logic [19:0] frac;
    logic [9:0]  preset;
    logic [7:0]  ki;
    assign {div_clk, late, rst_n, closed, freeze, frac_en, track, n_int, frac, preset, ki} = pins_in;

    logic [9:0] code;
    logic [4:0] ratio;
    logic       gear_high;

    integ integ (
        .div_clk,
        .rst_n,
        .late,
        .closed,
        .track,
        .freeze,
        .preset,
        .ki,
        .ff_valid (1'b0),
        .ff_delta ('0),
        .dither   (frac_en),
        .code,
        .gear_high
    );

    mash111 mash111 (
        .div_clk,
        .rst_n,
        .n_int,
        .frac,
        .frac_en,
        .ratio
    );

    // output vector, most significant first: code[9:0] ratio[4:0] gear_high
    assign pins_out = {code, ratio, gear_high};

endmodule
