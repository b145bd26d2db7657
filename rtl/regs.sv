// APB3 register block on ref_clk, with no wait states. Writes that a register can't take (an
// N_INT outside 11..27, a gate outside 64..2,048, a read-only or unmapped address) are refused with
// pslverr and leave the register as it was. STATUS takes writes, and a 1 in its monitor_flag bit
// clears the monitor's sticky flag. N_INT and FRAC are buffered: every write of CONTROL loads both
// into the ratio in force together with its own frac_mode, so a new N is one change whatever the
// order of the writes before it.

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // CONTROL
    output logic        enable,
    output logic        frac_mode,
    output logic        start,
    output logic        override_band,
    output logic        override_dac,
    output logic        override_trim,
    output logic        override_loop,
    output logic        output_force,

    output logic [4:0]  n_int,           // ratio in force
    output logic [19:0] frac,
    output logic [3:0]  band_value,
    output logic [4:0]  cp_trim_value,
    output logic [7:0]  ki_value,
    output logic        closed_value,
    output logic        track_value,
    output logic [9:0]  dac_value,
    output logic [9:0]  run_lock,
    output logic [9:0]  run_loss,
    output logic [11:0] gate_cycles,
    output logic [13:0] window_low,
    output logic [13:0] window_high,
    output logic        monitor_clear,

    // read-only
    input  logic        lock,
    input  logic        cal_error,
    input  logic        monitor_flag,
    input  logic        gear_high,
    input  logic [3:0]  state,
    input  logic [3:0]  band,
    input  logic [4:0]  cp_trim,
    input  logic [7:0]  ki,
    input  logic [9:0]  dac_code,
    input  logic [13:0] monitor_count,
    input  logic [7:0]  measurements,
    input  logic signed [14:0] delta_count,
    input  logic [9:0]  preset
);

    // register addresses
    localparam logic [7:0] CONTROL = 8'h00;
    localparam logic [7:0] N_INT = 8'h04;
    localparam logic [7:0] FRAC = 8'h08;
    localparam logic [7:0] OVERRIDE = 8'h0C;
    localparam logic [7:0] OVERRIDE_DAC = 8'h10;
    localparam logic [7:0] LOCK_THRESHOLDS = 8'h14;
    localparam logic [7:0] MONITOR_GATE = 8'h18;
    localparam logic [7:0] MONITOR_WINDOW = 8'h1C;
    localparam logic [7:0] STATUS = 8'h20;
    localparam logic [7:0] DAC_CODE = 8'h24;
    localparam logic [7:0] MONITOR_COUNT = 8'h28;
    localparam logic [7:0] CALIBRATION = 8'h2C;

    // N_INT and FRAC as written, loaded into n_int and frac by a write of CONTROL
    logic [4:0]  n_int_written;
    logic [19:0] frac_written;

    // read values
    logic [31:0] read_value;
    logic        mapped, writable, acceptable;
    logic        n_int_acceptable, gate_acceptable;
    assign n_int_acceptable = pwdata >= 32'd11 && pwdata <= 32'd27;
    assign gate_acceptable = pwdata >= 32'd64 && pwdata <= 32'd2048;

    always_comb begin
        read_value = '0;
        mapped = 1'b1;
        writable = 1'b1;
        acceptable = 1'b1;
        case (paddr)
            CONTROL:
                read_value = {23'b0, output_force, override_loop, override_trim, override_dac,
                              override_band, 1'b0, 1'b0, frac_mode, enable};
            N_INT: begin
                read_value = {27'b0, n_int_written};
                acceptable = n_int_acceptable;
            end
            FRAC:
                read_value = {12'b0, frac_written};
            OVERRIDE:
                read_value = {6'b0, track_value, closed_value, ki_value, 3'b0, cp_trim_value, 4'b0, band_value};
            OVERRIDE_DAC:
                read_value = {22'b0, dac_value};
            LOCK_THRESHOLDS:
                read_value = {6'b0, run_loss, 6'b0, run_lock};
            MONITOR_GATE: begin
                read_value = {20'b0, gate_cycles};
                acceptable = gate_acceptable;
            end
            MONITOR_WINDOW:
                read_value = {2'b0, window_high, 2'b0, window_low};
            STATUS:
                read_value = {ki, 3'b0, cp_trim, 4'b0, band, state, gear_high, monitor_flag, cal_error, lock};
            DAC_CODE: begin
                read_value = {22'b0, dac_code};
                writable = 1'b0;
            end
            MONITOR_COUNT: begin
                read_value = {8'b0, measurements, 2'b0, monitor_count};
                writable = 1'b0;
            end
            CALIBRATION: begin
                read_value = {6'b0, preset, 1'b0, delta_count};
                writable = 1'b0;
            end
            default: begin
                mapped = 1'b0;
                writable = 1'b0;
            end
        endcase
    end

    logic access, write;
    assign access = psel && penable;
    assign pready = 1'b1;
    assign pslverr = access && (!mapped || (pwrite && (!writable || !acceptable)));
    assign prdata = psel && !pwrite ? read_value : '0;
    assign write = access && pwrite && writable && acceptable;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b1;
            frac_mode <= 1'b0;
            start <= 1'b0;
            monitor_clear <= 1'b0;
            override_band <= 1'b0;
            override_dac <= 1'b0;
            override_trim <= 1'b0;
            override_loop <= 1'b0;
            output_force <= 1'b0;
            n_int <= 5'd18;
            frac <= '0;
            n_int_written <= 5'd18;
            frac_written <= '0;
            band_value <= 4'd8;
            cp_trim_value <= 5'd12;
            ki_value <= 8'd13;
            closed_value <= 1'b0;
            track_value <= 1'b0;
            dac_value <= 10'd512;
            run_lock <= 10'd64;
            run_loss <= 10'd256;
            gate_cycles <= 12'd2048;
            window_low <= '0;
            window_high <= '1;
        end else begin
            start <= write && paddr == CONTROL && pwdata[2];
            monitor_clear <= write && paddr == STATUS && pwdata[2];
            if (write) begin
                case (paddr)
                    CONTROL: begin
                        enable <= pwdata[0];
                        frac_mode <= pwdata[1];
                        override_band <= pwdata[4];
                        override_dac <= pwdata[5];
                        override_trim <= pwdata[6];
                        override_loop <= pwdata[7];
                        output_force <= pwdata[8];
                        n_int <= n_int_written;
                        frac <= frac_written;
                    end
                    N_INT:
                        n_int_written <= pwdata[4:0];
                    FRAC:
                        frac_written <= pwdata[19:0];
                    OVERRIDE: begin
                        band_value <= pwdata[3:0];
                        cp_trim_value <= pwdata[12:8];
                        ki_value <= pwdata[23:16];
                        closed_value <= pwdata[24];
                        track_value <= pwdata[25];
                    end
                    OVERRIDE_DAC:
                        dac_value <= pwdata[9:0];
                    LOCK_THRESHOLDS: begin
                        run_lock <= pwdata[9:0];
                        run_loss <= pwdata[25:16];
                    end
                    MONITOR_GATE:
                        gate_cycles <= pwdata[11:0];
                    MONITOR_WINDOW: begin
                        window_low <= pwdata[13:0];
                        window_high <= pwdata[29:16];
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
