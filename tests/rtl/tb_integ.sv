// Self-checking testbench of integ.

`timescale 1ns/1ps

module tb_integ;

    logic               div_clk = 1'b0;
    logic               rst_n = 1'b1;
    logic               late = 1'b1;
    logic               closed = 1'b1;
    logic               track = 1'b0;
    logic               freeze = 1'b0;
    logic [9:0]         preset = 10'd300;
    logic [7:0]         ki = 8'd37;
    logic               ff_valid = 1'b0;
    logic signed [20:0] ff_delta = '0;
    logic               dither = 1'b0;
    logic [9:0]         code;
    logic               gear_high;

    integ dut (.*);

    // the form purtick_logic uses: the register alone, reset to the preset in force until the first update
    logic [9:0] code_registered;
    integ #(.RESET_CODE(10'd77), .SHOW_PRESET(1'b0)) registered (
        .div_clk, .rst_n, .late, .closed, .track, .freeze, .preset, .ki, .ff_valid, .ff_delta,
        .dither, .code(code_registered), .gear_high());

    always #10 div_clk = ~div_clk;

    localparam int FULL = (1 << 20) - 1;

    int errors = 0;
    int checks = 0;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            errors++;
            if (errors <= 20)
                $display("FAIL %s", message);
        end
    endtask

    // One div_clk update with the given decision. Inputs change 1 ns after a rising edge. integ
    // registers `late` first, so the accumulator steps by the decision of the update before (used).
    logic used;

    task automatic update(input logic decision);
        used = late;
        late = decision;
        @(posedge div_clk);
        #1;
    endtask

    // one feed-forward add at the next edge, with dither as the modulator's state
    task automatic feed_forward(input logic signed [20:0] delta, input logic with_dither);
        ff_valid = 1'b1;
        ff_delta = delta;
        dither = with_dither;
        @(posedge div_clk);
        #1;
        ff_valid = 1'b0;
        dither = 1'b0;
    endtask

    // open the loop for two updates at a preset, then close it
    task automatic reclose(input logic [9:0] code_preset);
        preset = code_preset;
        closed = 1'b0;
        repeat (2) update(late);
        check(dut.accumulator == int'(code_preset) << 10, $sformatf("open loop: accumulator %0d, preset %0d", dut.accumulator, code_preset));
        check(code == code_preset, $sformatf("open loop: code %0d, preset %0d", code, code_preset));
        check(gear_high === !track, "open loop: gear not the complement of track");
        closed = 1'b1;
    endtask

    // close again at 500: a reversal used exactly at update 64 is ignored, the next one at 65 counts
    task automatic check_closure_hold(input string what);
        reclose(10'd500);
        repeat (62) update(1'b1);
        update(1'b0);
        update(1'b1);
        check(gear_high === 1'b1, {what, "reversal at update 64 dropped the gear"});
        update(1'b1);
        check(gear_high === 1'b0, {what, "reversal at update 65 kept the gear"});
    endtask

    int previous, expected_step, sum;
    int seen_low, seen_high;

    initial begin
        // reset and the first update
        #1 rst_n = 1'b0;
        #4;
        check(code === 10'd300, $sformatf("code %0d in reset, expected the preset", code));
        check(code_registered === 10'd77, $sformatf("registered code %0d in reset, expected 77", code_registered));
        check(gear_high === 1'b1, "gear not high in reset");
        rst_n = 1'b1;
        #1;
        check(code_registered === 10'd77, $sformatf("registered code %0d before the first update", code_registered));
        update(1'b1);
        check(code == 10'd300 && dut.accumulator == 300 << 10, "first update did not load the preset");
        check(code_registered === 10'd300, $sformatf("registered code %0d after the first update", code_registered));

        // acquisition gain, and late = 1 raises the code
        previous = dut.accumulator;
        for (int k = 1; k <= 40; k++) begin
            update(1'b1);
            check(dut.accumulator == previous + k * 16 * 37, $sformatf("acquisition update %0d: accumulator %0d, expected %0d", k, dut.accumulator, previous + k * 16 * 37));
            check(gear_high === 1'b1, $sformatf("acquisition update %0d: gear dropped", k));
        end
        check(code > 10'd300, "late = 1 did not raise the code");
        check(code_registered === code, "registered code differs from the code");

        // a decision steps the accumulator one update later, and the code follows it one more
        // update later (about 4 LSB a step here)
        ki = 8'd255;
        reclose(10'd400);
        update(1'b0);
        check(dut.accumulator == (400 << 10) + 16 * 255, $sformatf("decision before closure: accumulator %0d", dut.accumulator));
        update(1'b0);
        check(dut.accumulator == (400 << 10), $sformatf("late = 0 stepped at once: accumulator %0d", dut.accumulator));
        check(code == 10'd403, $sformatf("code %0d one update after the step, expected 403", code));
        update(1'b0);
        check(code == 10'd400, $sformatf("code %0d two updates after the step, expected 400", code));
        ki = 8'd37;

        // reversals in the first 64 closed updates are ignored
        reclose(10'd500);
        for (int k = 1; k <= 64; k++) begin
            previous = dut.accumulator;
            update(k[0]);
            expected_step = used ? 16 * 37 : -16 * 37;
            check(dut.accumulator == previous + expected_step, $sformatf("hold update %0d: step %0d, expected %0d", k, dut.accumulator - previous, expected_step));
            check(gear_high === 1'b1, $sformatf("hold update %0d: gear dropped on a reversal", k));
        end

        // the first reversal after the hold drops the gear, after its own step
        previous = dut.accumulator;
        update(1'b1);
        check(used === 1'b0 && dut.accumulator == previous - 16 * 37, "reversal update: step not at acquisition gain");
        check(gear_high === 1'b0, "gear still high after a reversal at update 65");

        // tracking gain, late = 0 lowers the code
        for (int k = 1; k <= 20; k++) begin
            previous = dut.accumulator;
            update(1'b0);
            expected_step = used ? 37 : -37;
            check(dut.accumulator == previous + expected_step, $sformatf("tracking update %0d: step %0d, expected %0d", k, dut.accumulator - previous, expected_step));
        end
        check(gear_high === 1'b0, "gear rose again at tracking gain");

        check_closure_hold("");

        // feed-forward adds at once, saturates, and re-arms the gear
        previous = dut.accumulator;
        late = 1'b1;
        feed_forward(21'sd20000, 1'b0);
        check(dut.accumulator == previous + 37 + 20000, $sformatf("feed-forward: accumulator %0d, expected %0d", dut.accumulator, previous + 37 + 20000));
        check(gear_high === 1'b1, "feed-forward did not re-arm the gear");
        previous = dut.accumulator;
        update(1'b1);
        check(dut.accumulator == previous + 16 * 37, "step after feed-forward not at acquisition gain");
        repeat (5) update(1'b0);
        check(gear_high === 1'b1, "reversal right after feed-forward dropped the gear");

        feed_forward(-21'sd1000000, 1'b0);
        check(dut.accumulator == 0, "negative feed-forward did not saturate at 0");
        update(1'b0);
        check(dut.accumulator == 0 && code == 0, "negative feed-forward did not bring the code to 0");
        late = 1'b1;
        feed_forward(21'sd1048575, 1'b0);
        feed_forward(21'sd1000, 1'b0);
        check(dut.accumulator == FULL, "positive feed-forward did not saturate at full scale");
        update(1'b1);
        check(dut.accumulator == FULL && code == 10'd1023, "positive feed-forward did not bring the code to full scale");

        // saturation at both ends with the largest step
        ki = 8'd255;
        late = 1'b1;
        reclose(10'd1020);
        repeat (20) begin
            update(1'b1);
            check(code >= 10'd1020, $sformatf("top: code %0d wrapped", code));
        end
        check(dut.accumulator == FULL && code == 10'd1023, $sformatf("top: accumulator %0d, code %0d", dut.accumulator, code));
        late = 1'b0;
        reclose(10'd3);
        repeat (20) begin
            update(1'b0);
            check(code <= 10'd3, $sformatf("bottom: code %0d wrapped", code));
        end
        check(dut.accumulator == 0 && code == 0, $sformatf("bottom: accumulator %0d, code %0d", dut.accumulator, code));

        // freeze holds the accumulator and the gear
        ki = 8'd37;
        reclose(10'd600);
        repeat (3) update(1'b1);
        previous = dut.accumulator;
        freeze = 1'b1;
        repeat (100) update(1'b0);
        check(dut.accumulator == previous, "freeze did not hold the accumulator");
        check(gear_high === 1'b1, "gear dropped while frozen");
        freeze = 1'b0;
        update(1'b1);
        update(1'b1);
        check(dut.accumulator == previous, "steps of late = 0 then 1 after freeze do not cancel");
        update(1'b1);
        check(dut.accumulator == previous + 16 * 37, "no acquisition step after freeze");

        // the sigma-delta average equals the fractional value: 600 + 419/1024
        reclose(10'd600);
        freeze = 1'b1;
        feed_forward(21'sd419, 1'b0);
        check(dut.accumulator == (600 << 10) + 419, "fractional preset not applied");
        sum = 0;
        seen_low = 0;
        seen_high = 0;
        repeat (1024) begin
            update(1'b0);
            sum += code;
            if (code == 10'd600) seen_low++;
            else if (code == 10'd601) seen_high++;
            else check(1'b0, $sformatf("sigma-delta code %0d outside 600 and 601", code));
        end
        check(sum == 600 * 1024 + 419, $sformatf("sigma-delta sum %0d over 1024 updates, expected %0d", sum, 600 * 1024 + 419));
        check(seen_high == 419, $sformatf("sigma-delta carries %0d, expected 419", seen_high));
        freeze = 1'b0;

        // closed = 0 holds the preset whatever late does
        preset = 10'd123;
        closed = 1'b0;
        for (int k = 0; k < 10; k++) begin
            update(k[0]);
            check(code == 10'd123 && dut.accumulator == 123 << 10, "open loop moved the accumulator");
        end

        // ki = 0 stands still
        ki = 8'd0;
        closed = 1'b1;
        repeat (10) update(1'b1);
        check(dut.accumulator == 123 << 10, "ki = 0 moved the accumulator");

        // track set while open: tracking gear from the first closed update, no hold
        ki = 8'd37;
        track = 1'b1;
        reclose(10'd500);
        for (int k = 1; k <= 70; k++) begin
            previous = dut.accumulator;
            update(k[0]);
            expected_step = used ? 37 : -37;
            check(dut.accumulator == previous + expected_step, $sformatf("track update %0d: step %0d, expected %0d", k, dut.accumulator - previous, expected_step));
            check(gear_high === 1'b0, $sformatf("track update %0d: gear high", k));
        end

        // a feed-forward still raises the gear and its hold
        feed_forward(21'sd3000, 1'b0);
        check(gear_high === 1'b1, "feed-forward under track did not raise the gear");
        for (int k = 1; k <= 60; k++) begin
            update(k[0]);
            check(gear_high === 1'b1, $sformatf("feed-forward hold under track, update %0d: gear dropped", k));
        end

        // a feed-forward that lands in fractional mode holds the gear through reversals for 512
        // updates, and the reversal at update 513 drops it
        track = 1'b0;
        reclose(10'd500);
        repeat (70) update(1'b1);
        repeat (2) update(1'b0);
        check(gear_high === 1'b0, "closure hold: gear still high after a reversal at update 72");
        feed_forward(21'sd3000, 1'b1);
        for (int k = 1; k <= 512; k++) begin
            previous = dut.accumulator;
            update(k[0]);
            expected_step = used ? 16 * 37 : -16 * 37;
            check(dut.accumulator == previous + expected_step, $sformatf("dithered hold update %0d: step %0d, expected %0d", k, dut.accumulator - previous, expected_step));
            check(gear_high === 1'b1, $sformatf("dithered hold update %0d: gear dropped", k));
        end
        update(1'b1);
        check(gear_high === 1'b0, "dithered hold: gear still high after a reversal at update 513");

        // without dither the same feed-forward holds 64 updates only
        feed_forward(21'sd3000, 1'b0);
        for (int k = 1; k <= 64; k++) begin
            update(k[0]);
            check(gear_high === 1'b1, $sformatf("integer hold update %0d: gear dropped", k));
        end
        update(1'b1);
        check(gear_high === 1'b0, "integer hold: gear still high after a reversal at update 65");

        // a closure after a dithered feed-forward holds 64 updates again
        check_closure_hold("closure after a dithered hold: ");

        // track raised at the closing update itself comes too late
        track = 1'b0;
        reclose(10'd500);
        track = 1'b1;
        update(1'b1);
        check(gear_high === 1'b1, "track at the closing update dropped the gear");
        track = 1'b0;

        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        if (errors != 0)
            $fatal(1, "tb_integ failed");
        $finish;
    end

endmodule
