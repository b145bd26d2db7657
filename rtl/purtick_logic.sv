// Logic of Purtick: sequencer, band search, trim, lock detector, monitor and registers on ref_clk,
// integral path and modulator on div_clk. Every multi-bit value crosses from ref_clk to div_clk
// through one handshake, so the ratio, k_I and a feed-forward land at the same div_clk update.

module purtick_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        tap_clk,
    input  logic        late,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        bias_en,
    output logic        ring_en,
    output logic        pfd_en,
    output logic        outbuf_en,
    output logic [3:0]  band,
    output logic [9:0]  dac_code,
    output logic [4:0]  cp_trim,
    output logic [4:0]  ratio,
    output logic        lock,
    output logic        cal_error,
    output logic        monitor_flag
);

    // resets
    logic ref_rst_n, div_rst_n, tap_rst_n;
    reset_sync ref_reset (.clk(ref_clk), .rst_n, .rst_n_sync(ref_rst_n));
    reset_sync div_reset (.clk(div_clk), .rst_n, .rst_n_sync(div_rst_n));
    reset_sync tap_reset (.clk(tap_clk), .rst_n, .rst_n_sync(tap_rst_n));

    // registers
    logic        enable, frac_mode, start;
    logic        override_band, override_dac, override_trim, override_loop, output_force;
    logic [4:0]  n_int_request;
    logic [19:0] frac_request;
    logic [3:0]  band_value;
    logic [4:0]  cp_trim_value;
    logic [7:0]  ki_value;
    logic        closed_value, track_value;
    logic [9:0]  dac_value;
    logic [9:0]  run_lock, run_loss;
    logic [11:0] gate_cycles;
    logic [13:0] window_low, window_high;
    logic        monitor_clear;
    logic [3:0]  state_code;
    logic        gear_high_sync;
    logic [9:0]  code_readback;
    logic [13:0] monitor_count;
    logic [7:0]  measurements;

    // sequencer and calibration
    logic               calibrating, loop_closed;
    logic               seq_closed, frac_en, feed_forward_event;
    logic [9:0]         seq_preset;
    logic [7:0]         seq_ki;
    logic [4:0]         n_int;
    logic [19:0]        frac;
    logic signed [20:0] feed_forward;
    logic               applied;
    logic [4:0]         seq_cp_trim;
    logic [3:0]         seq_band;
    logic               search_start, search_done, search_request;
    logic [3:0]         search_band;
    logic [11:0]        search_gate;
    logic               trim_calibrate, trim_retrim, trim_code_applied, trim_request;
    logic [24:0]        n_ratio;
    logic signed [25:0] n_delta;
    logic [9:0]         trim_code, trim_preset;
    logic               trim_done, trim_code_timeout;
    logic signed [14:0] trim_delta_count;
    logic [4:0]         trim_cp_trim;
    logic [7:0]         trim_ki;
    logic signed [20:0] trim_feed_forward;
    logic               trim_cp_trim_bad, trim_preset_low, trim_preset_high, trim_feed_forward_bad;
    logic               count_done;
    logic [13:0]        count;
    logic               loss, readback_new;

    // settings in force, after the overrides
    logic       closed_in_force, track_in_force;
    logic [9:0] preset_in_force;
    logic [7:0] ki_in_force;
    assign closed_in_force = override_loop ? closed_value : seq_closed;
    assign track_in_force = override_loop && track_value;
    assign preset_in_force = override_dac ? dac_value : seq_preset;
    assign ki_in_force = override_trim ? ki_value : seq_ki;
    assign band = override_band ? band_value : seq_band;
    assign cp_trim = override_trim ? cp_trim_value : seq_cp_trim;

    regs regs (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .psel,
        .penable,
        .pwrite,
        .paddr,
        .pwdata,
        .prdata,
        .pready,
        .pslverr,
        .enable,
        .frac_mode,
        .start,
        .override_band,
        .override_dac,
        .override_trim,
        .override_loop,
        .output_force,
        .n_int         (n_int_request),
        .frac          (frac_request),
        .band_value,
        .cp_trim_value,
        .ki_value,
        .closed_value,
        .track_value,
        .dac_value,
        .run_lock,
        .run_loss,
        .gate_cycles,
        .window_low,
        .window_high,
        .monitor_clear,
        .lock,
        .cal_error,
        .monitor_flag,
        .gear_high     (gear_high_sync),
        .state         (state_code),
        .band,
        .cp_trim,
        .ki            (ki_in_force),
        .dac_code      (code_readback),
        .monitor_count,
        .measurements,
        .delta_count   (trim_delta_count),
        .preset        (trim_preset)
    );

    seq seq (
        .clk                   (ref_clk),
        .rst_n                 (ref_rst_n),
        .enable,
        .start,
        .frac_mode,
        .n_int_request,
        .frac_request,
        .state_code,
        .bias_en,
        .ring_en,
        .cal_error,
        .calibrating,
        .loop_closed,
        .closed                (seq_closed),
        .preset                (seq_preset),
        .ki                    (seq_ki),
        .n_int,
        .frac,
        .frac_en,
        .feed_forward,
        .feed_forward_event,
        .applied,
        .cp_trim               (seq_cp_trim),
        .band                  (seq_band),
        .search_start,
        .search_band,
        .search_done,
        .trim_calibrate,
        .trim_retrim,
        .n_ratio,
        .n_delta,
        .trim_code,
        .trim_code_applied,
        .trim_done,
        .trim_code_timeout,
        .trim_delta_count,
        .trim_cp_trim,
        .trim_ki,
        .trim_preset,
        .trim_feed_forward,
        .trim_cp_trim_bad,
        .trim_preset_low,
        .trim_preset_high,
        .trim_feed_forward_bad,
        .loss,
        .code_readback,
        .readback_new
    );

    bandsearch bandsearch (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .start         (search_start),
        .n_ratio,
        .band          (search_band),
        .count_request (search_request),
        .gate_cycles   (search_gate),
        .count_done,
        .count,
        .done          (search_done)
    );

    trim trim (
        .clk              (ref_clk),
        .rst_n            (ref_rst_n),
        .calibrate        (trim_calibrate),
        .retrim           (trim_retrim),
        .n_ratio,
        .n_delta,
        .code             (trim_code),
        .code_applied     (trim_code_applied),
        .count_request    (trim_request),
        .count_done,
        .count,
        .done             (trim_done),
        .code_timeout     (trim_code_timeout),
        .delta_count      (trim_delta_count),
        .cp_trim          (trim_cp_trim),
        .ki               (trim_ki),
        .preset           (trim_preset),
        .feed_forward     (trim_feed_forward),
        .cp_trim_bad      (trim_cp_trim_bad),
        .preset_low       (trim_preset_low),
        .preset_high      (trim_preset_high),
        .feed_forward_bad (trim_feed_forward_bad)
    );

    monitor monitor (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .tap_clk,
        .tap_rst_n,
        .enable        (ring_en),
        .periodic      (!calibrating),
        .request       (search_request || trim_request),
        .request_gate  (search_request ? search_gate : 12'd256),
        .request_done  (count_done),
        .request_count (count),
        .gate_cycles,
        .window_low,
        .window_high,
        .clear         (monitor_clear),
        .count         (monitor_count),
        .measurements,
        .tap_dead      (),
        .flag          (monitor_flag)
    );

    // crossing to div_clk: closed, track, preset, k_I, N_int, F, frac_en, feed-forward and its event
    localparam int SETTINGS = 68;
    localparam logic [9:0] PRESET_AT_RESET = 10'd512;
    localparam logic [4:0] N_INT_AT_RESET = 5'd18;
    localparam logic [SETTINGS-1:0] SETTINGS_RESET = {2'b0, PRESET_AT_RESET, 8'd13, N_INT_AT_RESET, 20'd0,
                                                      1'b0, 21'd0, 1'b0};

    logic [SETTINGS-1:0] settings_ref, settings_div, settings_div_next;
    assign settings_ref = {closed_in_force, track_in_force, preset_in_force, ki_in_force, n_int, frac,
                           frac_en, feed_forward, feed_forward_event};

    handshake #(.WIDTH(SETTINGS), .RESET(SETTINGS_RESET)) settings (
        .source_clk        (ref_clk),
        .source_rst_n      (ref_rst_n),
        .source_data       (settings_ref),
        .applied,
        .destination_clk   (div_clk),
        .destination_rst_n (div_rst_n),
        .destination_data  (settings_div),
        .destination_next  (settings_div_next)
    );

    logic               closed_div, track_div, frac_en_div, event_div, event_seen;
    logic [9:0]         preset_div;
    logic [7:0]         ki_div;
    logic [4:0]         n_int_div;
    logic [19:0]        frac_div;
    logic signed [20:0] feed_forward_div;
    assign {closed_div, track_div, preset_div, ki_div, n_int_div, frac_div, frac_en_div,
            feed_forward_div, event_div} = settings_div;

    // a feed-forward applies at the update after its settings land, with the new ratio
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n)
            event_seen <= 1'b0;
        else
            event_seen <= event_div;
    end

    // div_clk domain
    logic gear_high;

    // The DAC code and the ratio leave straight from registers, to meet the pins' 3 ns. Until the
    // first update those registers hold the handshake's reset preset and N_int, which are the
    // settings in force until then.
    integ #(.RESET_CODE(PRESET_AT_RESET), .SHOW_PRESET(1'b0)) integ (
        .div_clk,
        .rst_n     (div_rst_n),
        .late,
        .closed    (closed_div),
        .track     (track_div),
        .freeze    (1'b0),
        .preset    (preset_div),
        .ki        (ki_div),
        .ff_valid  (event_div != event_seen),
        .ff_delta  (feed_forward_div),
        .dither    (frac_en_div),
        .code      (dac_code),
        .gear_high
    );

    mash111 #(.RESET_RATIO(N_INT_AT_RESET), .SHOW_N_INT(1'b0)) mash111 (
        .div_clk,
        .rst_n   (div_rst_n),
        .n_int   (n_int_div),
        .frac    (frac_div),
        .frac_en (frac_en_div),
        .ratio
    );

    // The pump turns on at the div_clk update that closes integ, and off as soon as the
    // sequencer opens the loop, with div_clk running or not. pfd_en leaves its own flop, which
    // loads closed_div's next value at the same edge and is cleared at once while the loop is
    // open on ref_clk: an AND of the two after closed_div's flop, which also drives integ and
    // lockdet, left too little of the pin's 3 ns after the div_clk tree. On a closing the clear
    // lifts before the closing transfer lands, so the flop still loads 0 around the release. A
    // loop reopened and closed again before the opening transfer lands lifts it with 1 at D, and
    // the pump then restarts at the next div edge or the one after.
    logic pump_clear_n, pump;
    assign pump_clear_n = div_rst_n && closed_in_force;

    always_ff @(posedge div_clk or negedge pump_clear_n) begin
        if (!pump_clear_n)
            pump <= 1'b0;
        else
            pump <= settings_div_next[SETTINGS-1];
    end
    assign pfd_en = pump;

    lockdet lockdet (
        .div_clk,
        .div_rst_n,
        .late,
        .closed        (closed_div),
        .code          (dac_code),
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .enable        (loop_closed),
        .armed         (!gear_high_sync),
        .run_lock,
        .run_loss,
        .lock,
        .loss,
        .timeout       (),
        .code_readback,
        .readback_new
    );

    sync gear_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(gear_high), .q(gear_high_sync));

    assign outbuf_en = lock || output_force;

endmodule
