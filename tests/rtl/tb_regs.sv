// Testbench of regs: reset values, writes read back, refused writes, the start and clear pulses.

`timescale 1ns/1ps

module tb_regs;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        enable, frac_mode, start, override_band, override_dac, override_trim, override_loop, output_force;
    logic [4:0]  n_int;
    logic [19:0] frac;
    logic [3:0]  band_value;
    logic [4:0]  cp_trim_value;
    logic [7:0]  ki_value;
    logic        closed_value, track_value;
    logic [9:0]  dac_value, run_lock, run_loss;
    logic [11:0] gate_cycles;
    logic [13:0] window_low, window_high;
    logic        monitor_clear;

    regs dut (.*, .lock(1'b1), .cal_error(1'b0), .monitor_flag(1'b1), .gear_high(1'b0), .state(4'd6),
              .band(4'd9), .cp_trim(5'd13), .ki(8'd14), .dac_code(10'd600), .monitor_count(14'd2304),
              .measurements(8'd3), .delta_count(15'sd28), .preset(10'd402));

    always #10 clk = ~clk;

    int errors = 0;
    int checks = 0;
    logic [31:0] value;
    logic        error;
    int          starts = 0, clears = 0;

    always @(posedge clk) begin
        if (start) starts++;
        if (monitor_clear) clears++;
    end

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            errors++;
            $display("FAIL %s", message);
        end
    endtask

    task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data);
        @(posedge clk);
        #1 psel = 1; pwrite = write; paddr = address; pwdata = data; penable = 0;
        @(posedge clk);
        #1 penable = 1;
        check(pready === 1'b1, "pready low");
        @(posedge clk);
        value = prdata;
        error = pslverr;
        #1 psel = 0; penable = 0; pwrite = 0;
    endtask

    logic [7:0]  addresses[12] = '{8'h00, 8'h04, 8'h08, 8'h0C, 8'h10, 8'h14, 8'h18, 8'h1C, 8'h20, 8'h24, 8'h28, 8'h2C};
    logic [31:0] patterns[8] = '{32'h0000_01F3, 32'd23, 32'h000A_BCDE, 32'h03AB_1F05, 32'd77, 32'h0123_0045, 32'd100, 32'h2345_1234};

    initial begin
        #2 rst_n = 1'b0;
        #30 rst_n = 1'b1;

        // reset values, printed for the register map
        foreach (addresses[k]) begin
            apb(1'b0, addresses[k], '0);
            check(!error, $sformatf("read of %h refused", addresses[k]));
            $display("reset %h %h", addresses[k], value);
        end

        // writes read back
        for (int k = 0; k < 8; k++) begin
            apb(1'b1, addresses[k], patterns[k]);
            check(!error, $sformatf("write of %h refused", addresses[k]));
            apb(1'b0, addresses[k], '0);
            check(value == (patterns[k] & (k == 0 ? 32'h0000_01F3 : 32'hFFFF_FFFF)),
                  $sformatf("%h reads %h after writing %h", addresses[k], value, patterns[k]));
        end
        check(n_int == 5'd18 && frac == 20'd0, "N_INT and FRAC in force before a write of CONTROL");
        apb(1'b1, 8'h00, patterns[0]);
        check(n_int == 5'd23 && frac == 20'hABCDE && band_value == 4'd5 && cp_trim_value == 5'd31
              && ki_value == 8'hAB && closed_value && track_value && dac_value == 10'd77 && run_lock == 10'h45
              && run_loss == 10'h123 && gate_cycles == 12'd100 && window_low == 14'h1234
              && window_high == 14'h2345, "fields after writes");

        // tracking gear and loop state are separate bits
        apb(1'b1, 8'h0C, 32'h02AB_1F05);
        apb(1'b0, 8'h0C, '0);
        check(value == 32'h02AB_1F05 && track_value && !closed_value, $sformatf("OVERRIDE reads %h with tracking gear alone", value));
        apb(1'b1, 8'h0C, 32'h01AB_1F05);
        apb(1'b0, 8'h0C, '0);
        check(value == 32'h01AB_1F05 && !track_value && closed_value, $sformatf("OVERRIDE reads %h with the loop closed alone", value));

        // N_INT and FRAC in either order load together at the next write of CONTROL
        apb(1'b1, 8'h04, 32'd17);
        check(n_int == 5'd23 && frac == 20'hABCDE, "N_INT in force before CONTROL");
        apb(1'b1, 8'h08, 32'h12345);
        check(n_int == 5'd23 && frac == 20'hABCDE, "FRAC in force before CONTROL");
        apb(1'b0, 8'h04, '0);
        check(value == 32'd17, $sformatf("N_INT reads %h as written", value));
        apb(1'b1, 8'h00, 32'h3);
        check(n_int == 5'd17 && frac == 20'h12345 && frac_mode, "N_INT, FRAC and frac_mode after CONTROL");
        apb(1'b1, 8'h08, 32'hABCDE);
        apb(1'b1, 8'h04, 32'd23);
        apb(1'b1, 8'h00, patterns[0]);
        check(n_int == 5'd23 && frac == 20'hABCDE, "N_INT and FRAC in the other order");

        // the start bit is a pulse and reads as zero
        starts = 0;
        apb(1'b1, 8'h00, 32'h5);
        repeat (3) @(posedge clk);
        check(starts == 1, $sformatf("start pulsed %0d times", starts));
        apb(1'b0, 8'h00, '0);
        check(value == 32'h1, $sformatf("CONTROL reads %h after start", value));

        // STATUS takes writes, and only a 1 in bit 2 clears the monitor flag
        clears = 0;
        apb(1'b1, 8'h20, 32'hFFFF_FFFB);
        repeat (3) @(posedge clk);
        check(!error && clears == 0, $sformatf("STATUS write without bit 2: error %b, %0d clears", error, clears));
        apb(1'b1, 8'h20, 32'h4);
        repeat (3) @(posedge clk);
        check(!error && clears == 1, $sformatf("STATUS write of bit 2: error %b, %0d clears", error, clears));
        apb(1'b1, 8'h00, 32'h4);
        repeat (3) @(posedge clk);
        check(clears == 1, "CONTROL bit 2 cleared the monitor flag");
        apb(1'b1, 8'h00, 32'h1);

        // refused writes keep the register
        apb(1'b1, 8'h04, 32'd10);
        check(error, "N_INT 10 accepted");
        apb(1'b1, 8'h04, 32'd28);
        check(error, "N_INT 28 accepted");
        apb(1'b0, 8'h04, '0);
        check(value == 32'd23, "N_INT changed by a refused write");
        apb(1'b1, 8'h18, 32'd63);
        check(error, "gate 63 accepted");
        apb(1'b1, 8'h18, 32'd2049);
        check(error, "gate 2049 accepted");
        apb(1'b1, 8'h18, 32'd2048);
        check(!error && gate_cycles == 12'd2048, "gate 2048 refused");
        apb(1'b1, 8'h24, 32'hFFFF_FFFF);
        check(error, "DAC_CODE write accepted");
        apb(1'b1, 8'h30, 32'd1);
        check(error, "unmapped write accepted");
        apb(1'b0, 8'h30, '0);
        check(error, "unmapped read accepted");
        apb(1'b0, 8'h05, '0);
        check(error, "unaligned read accepted");

        // read-only values
        apb(1'b0, 8'h20, '0);
        check(value == {8'd14, 3'b0, 5'd13, 4'b0, 4'd9, 4'd6, 1'b0, 1'b1, 1'b0, 1'b1}, $sformatf("STATUS %h", value));
        apb(1'b0, 8'h2C, '0);
        check(value == {6'b0, 10'd402, 1'b0, 15'd28}, $sformatf("CALIBRATION %h", value));

        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
