// Testbench of purtick_logic around a behavioural ring. Open, the ring runs at f(band, code) and
// the divider at the logic's ratio; once pfd_en rises the loop is taken as ideal, with div edges
// 30 ps either side of the ref edges (or off by `error_ppm`) and `late` from their order.

`timescale 1ns/1ps

module tb_purtick_logic;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        div_clk = 1'b0;
    logic        tap_clk = 1'b0;
    logic        late = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        bias_en, ring_en, pfd_en, outbuf_en;
    logic [3:0]  band;
    logic [9:0]  dac_code;
    logic [4:0]  cp_trim;
    logic [4:0]  ratio;
    logic        lock, cal_error, monitor_flag;

    purtick_logic dut (.*);

    localparam real T_REF = 20.0;
    always #(T_REF / 2) ref_clk = ~ref_clk;

    int errors = 0;
    int checks = 0;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            errors++;
            $display("FAIL %0t %s", $time, message);
        end
    endtask

    // behavioural ring
    real band_step = 1.07;
    real code_span = 0.2;          // relative change over 1,024 codes
    bit  flat = 1'b0;
    bit  stopped = 1'b0;
    real error_ppm = 0.0;

    function automatic real vco_hz(input int band_code, input int code);
        return 0.9e9 * band_step ** (band_code - 7) * (1.0 + (flat ? 0.0 : code_span * (code - 512) / 1024.0));
    endfunction

    real n_target = 18.0;
    function automatic real frequency();
        return pfd_en === 1'b1 ? n_target * 50e6 * (1.0 + error_ppm * 1e-6) : vco_hz(band, dac_code);
    endfunction

    // tap: vco / 16
    initial begin
        forever begin
            if (ring_en !== 1'b1 || stopped) begin
                #1;
            end else begin
                #(8e9 / frequency()) tap_clk = ~tap_clk;
            end
        end
    end

    // divider, or the locked loop
    int  dither = 0;
    initial begin
        forever begin
            if (ring_en !== 1'b1 || stopped) begin
                #1;
            end else if (pfd_en !== 1'b1) begin
                #(ratio * 0.5e9 / frequency()) div_clk = ~div_clk;
                if (div_clk) fork begin #0.6 late = 1'b0; end join_none
            end else if (error_ppm != 0.0) begin
                // off frequency: the detector reads which half of the ref cycle the edge falls in
                #(T_REF / (1.0 + error_ppm * 1e-6) / 2) div_clk = ~div_clk;
                if (div_clk) fork begin #0.6 late = ($realtime - $floor($realtime / T_REF) * T_REF) < T_REF / 2; end join_none
            end else begin
                // locked: the edge sits 30 ps or 60 ps after a ref edge, late alternating
                @(posedge ref_clk);
                dither = (dither + 1) % 2;
                #(0.03 + 0.03 * dither);
                div_clk = 1'b1;
                #0.6 late = dither == 1;
                #(T_REF / 2 - 0.6) div_clk = 1'b0;
            end
        end
    end

    // APB
    task automatic apb_write(input logic [7:0] address, input logic [31:0] data, output logic error);
        @(posedge ref_clk);
        #1 psel = 1; pwrite = 1; paddr = address; pwdata = data; penable = 0;
        @(posedge ref_clk);
        #1 penable = 1;
        @(posedge ref_clk);
        error = pslverr;
        #1 psel = 0; penable = 0; pwrite = 0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
        @(posedge ref_clk);
        #1 psel = 1; pwrite = 0; paddr = address; penable = 0;
        @(posedge ref_clk);
        #1 penable = 1;
        @(posedge ref_clk);
        data = prdata;
        #1 psel = 0; penable = 0;
    endtask

    // the pump stays off through band search and trim
    always @(posedge ref_clk)
        if (dut.seq.state == 4'd3 || dut.seq.state == 4'd4)
            check(!pfd_en, "pfd_en high during calibration");

    // lock never shows in the error state
    always @(posedge ref_clk)
        if (cal_error)
            check(!lock, "lock with cal_error");

    time search_end;
    always @(posedge dut.search_done)
        search_end = $time;

    task automatic wait_lock(input int limit_us, input string label);
        fork
            begin : waiting
                wait (lock === 1'b1);
            end
            begin
                #(limit_us * 1000.0);
            end
        join_any
        disable fork;
        check(lock === 1'b1, $sformatf("%s: no lock in %0d us", label, limit_us));
        if (lock)
            $display("%s: lock %.2f us after band search", label, ($time - search_end) / 1000.0);
    endtask

    // expected trim results, from the same fixed-point arithmetic
    function automatic int round_div(input longint numerator, input longint denominator);
        longint m;
        m = (2 * (numerator < 0 ? -numerator : numerator)) / denominator;
        return numerator < 0 ? -int'((m + 1) / 2) : int'((m + 1) / 2);
    endfunction

    logic [31:0] value;
    logic        error;
    real         chosen;
    int          code_before, code_jump, expected_jump, delta;

    initial begin
        #2 rst_n = 1'b0;
        #50 rst_n = 1'b1;

        // start-up at N = 18 with no register written
        wait_lock(80, "start-up N = 18");
        chosen = vco_hz(band, dut.trim.preset);
        $display("band %0d, preset %0d, dC %0d, cp_trim %0d, k_I %0d, open-loop frequency at the preset %.4f GHz",
                 band, dut.trim.preset, dut.trim.delta_count, cp_trim, dut.seq.ki, chosen / 1e9);
        check(chosen > 0.995 * 900e6 && chosen < 1.005 * 900e6, "preset frequency more than 0.5 % off");
        delta = dut.trim.delta_count;
        check(cp_trim == round_div(5271 * (18 * 256), delta * 65536), "cp_trim");
        check(dut.seq.ki == round_div(5667 * (18 * 256), delta * 65536), "k_I");
        check(outbuf_en && !cal_error && !monitor_flag, "outputs after lock");
        apb_read(8'h20, value);
        check(value[0] && value[7:4] == 4'd6, $sformatf("STATUS %h", value));

        // monitor at lock over 2,048 cycles: 2,304 tap edges at 0.9 GHz
        repeat (2) begin
            wait (dut.monitor.state == 2'd2);
            wait (dut.monitor.state == 2'd0);
        end
        apb_read(8'h28, value);
        check(value[13:0] >= 2303 && value[13:0] <= 2305, $sformatf("monitor count %0d, expected 2304", value[13:0]));

        // closed-loop change 18.0 -> 18.1: retrim and feed-forward, no relock
        #2000;
        code_before = dac_code;
        apb_write(8'h08, 32'd104858, error);
        apb_write(8'h00, 32'h3, error);
        n_target = 18.1;
        wait (dut.seq.state == 4'd7);
        wait (dut.seq.state == 4'd6);
        @(posedge div_clk);
        @(posedge div_clk);
        code_jump = dac_code - code_before;
        expected_jump = round_div(longint'(104858) * 8, delta) / 1024;
        $display("18.0 -> 18.1: code %0d -> %0d, feed-forward of %0d LSB", code_before, dac_code, expected_jump);
        check(code_jump >= expected_jump - 2 && code_jump <= expected_jump + 2, "feed-forward jump");
        check(cp_trim == round_div(5271 * ((18 * 1048576 + 104858) >> 12), delta * 65536), "cp_trim after retrim");
        check(dut.mash111.frac_en && dut.mash111.frac == 20'd104858, "modulator not in fractional mode at 18.1");
        #20000;
        check(lock === 1'b1 && dut.seq.state == 4'd6, "lock lost over 18.0 -> 18.1");

        // back to integer 18
        apb_write(8'h00, 32'h1, error);
        n_target = 18.0;
        #20000;
        check(lock === 1'b1 && !dut.mash111.frac_en && ratio == 5'd18, "integer 18 after fractional");

        // a frequency error of 3 % is a loss and a relock
        error_ppm = 30000.0;
        fork
            begin : waiting_loss
                wait (dut.seq.state == 4'd3);
            end
            #30000;
        join_any
        disable fork;
        check(dut.seq.state == 4'd3 && !lock, "3 % error did not relock through band search");
        error_ppm = 0.0;
        wait_lock(80, "relock after a loss");

        // a change of N beyond the DAC range relocks through band search
        apb_write(8'h04, 32'd20, error);
        apb_write(8'h00, 32'h1, error);
        n_target = 20.0;
        fork
            begin : waiting_band
                wait (dut.seq.state == 4'd3);
            end
            #5000;
        join_any
        disable fork;
        check(dut.seq.state == 4'd3, "18 -> 20 did not relock through band search");
        wait_lock(80, "relock at N = 20");

        // refused writes
        apb_write(8'h04, 32'd30, error);
        check(error === 1'b1, "N_INT 30 accepted");
        apb_write(8'h2C, 32'd0, error);
        check(error === 1'b1, "CALIBRATION write accepted");

        // a stopped ring clears lock, reads zero and raises the flag
        stopped = 1'b1;
        #8000;
        check(!lock, "lock with the ring stopped");
        check(monitor_flag, "monitor flag low with the ring stopped");
        apb_read(8'h28, value);
        check(value[13:0] == 0, "monitor count not zero with the ring stopped");
        apb_write(8'h20, 32'h4, error);
        repeat (4) @(posedge ref_clk);
        check(!error && monitor_flag, "monitor flag cleared while the ring is stopped");
        #20000;
        check(cal_error, "no calibration error with the ring stopped");
        check(!pfd_en, "pfd_en still high with the ring stopped and the loop open");

        // a flat ring can't be trimmed
        stopped = 1'b0;
        flat = 1'b1;
        apb_write(8'h00, 32'h5, error);
        #60;
        check(!cal_error, "start did not leave the error state");
        fork
            begin : waiting_error
                wait (cal_error === 1'b1);
            end
            #80000;
        join_any
        disable fork;
        check(cal_error && !lock && !pfd_en, "flat ring: no error state");

        // a good ring again
        flat = 1'b0;
        apb_write(8'h00, 32'h5, error);
        wait_lock(80, "restart after the error state");

        // the flag holds from the stopped ring until STATUS clears it
        check(monitor_flag, "monitor flag not held after the ring ran again");
        apb_write(8'h20, 32'h4, error);
        repeat (4) @(posedge ref_clk);
        check(!monitor_flag, "monitor flag not cleared through STATUS");

        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

    initial begin
        #2_000_000;
        $display("FAIL timeout");
        $display("errors = %0d", errors + 1);
        $finish;
    end

endmodule
