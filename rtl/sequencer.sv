// =============================================================================
// sequencer.sv                   calibration, standby, hops and recovery
// =============================================================================

`timescale 1ns/1ps

module sequencer (
    input  logic        ref_clk,
    input  logic        rst_n,

    // settings
    input  logic        enable,
    input  logic [15:0] gate_wait,
    input  logic [11:0] preset_wait,
    input  logic [11:0] gain_target,
    input  logic [3:0]  group_step,

    // ratio writes
    input  logic        ratio_write,
    input  logic        ratio_hop,
    input  logic [29:0] ratio_value,
    input  logic        ratio_idle,
    output logic [29:0] ratio_active,

    // observations
    input  logic        stby_req,
    input  logic [15:0] edge_count,
    input  logic        lock,
    input  logic        relocked,
    input  logic        lost,
    input  logic        sar_busy,
    input  logic        sar_done,
    input  logic [5:0]  sar_code,

    // analog controls
    output logic        en_bias,
    output logic        en_osc,
    output logic        en_cml,
    output logic        en_dac,
    output logic        preset,
    output logic [5:0]  preset_code,
    output logic [3:0]  band,
    output logic [1:0]  group,
    output logic        gate_en,
    output logic        div_run,
    output logic        pump_run,

    // to the lock detector and SAR
    output logic        lock_enable,
    output logic        lock_restart,
    output logic        sar_start,
    output logic        lost_ack,

    // status
    output logic        codes_valid,
    output logic        cal_fail,
    output logic        calibrating,
    output logic        standby,
    output logic        hop_taken,
    output logic [5:0]  record,
    output logic [15:0] cal_error,
    output logic [11:0] gain_count
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam logic [3:0]  START_BAND     = 4'd8;
    localparam logic [5:0]  CODE_START     = 6'd29;   // 0.84 V at 1.8 V
    localparam logic [5:0]  CODE_GAIN_LOW  = 6'd20;   // 0.70 V
    localparam logic [5:0]  CODE_GAIN_HIGH = 6'd46;   // 1.11 V
    localparam logic [5:0]  CODE_LOW       = 6'd8;    // 0.51 V
    localparam logic [5:0]  CODE_HIGH      = 6'd58;   // 1.30 V
    localparam logic [15:0] SEARCH_CYCLES  = 16'd256;
    localparam logic [15:0] BRACKET_CYCLES = 16'd2048;
    localparam logic [15:0] GAIN_CYCLES    = 16'd4096;
    localparam logic [15:0] BAND_SETTLE    = 16'd16;
    localparam logic [15:0] ACQUIRE_LIMIT  = 16'd4096;  // 16 lock windows
    localparam logic [15:0] GOOD_CYCLES    = 16'd16;
    localparam logic [15:0] GATE_SETTLE    = 16'd8;

    // 0.07 in 24-bit fraction, rounded up one LSB so that decimal steps of
    // 0.07 are admitted whichever way their two words were rounded
    localparam logic [24:0] HOP_WINDOW     = 25'd1174406;

    // -------------------------------------------------------------------------
    // States
    // -------------------------------------------------------------------------

    typedef enum logic [4:0] {
        IDLE,
        POWER_UP,
        SEARCH_SETTLE,
        SEARCH_COUNT,
        BRACKET_SETTLE,
        BRACKET_COUNT,
        GAIN_SETTLE,
        GAIN_COUNT,
        GROUP_SELECT,
        RECOUNT_SETTLE,
        RECOUNT_COUNT,
        CHECK,
        CLOSE_HOLD,
        CLOSE_RELEASE,
        ACQUIRE,
        RECORD,
        RUN,
        HOP_CHECK,
        HOP_DECIDE,
        STBY_RECORD,
        STBY_GATE,
        STBY_OFF,
        STANDBY,
        EXIT_RESTORE,
        RECOVER,
        FAILED
    } state_t;

    typedef enum logic [1:0] {
        CLOSE_COLD,
        CLOSE_EXIT,
        CLOSE_RECOVER
    } close_t;

    state_t      state;
    close_t      close_mode;

    logic [15:0] timer;
    logic [15:0] count_start;
    logic [15:0] count;
    logic [2:0]  search_step;
    logic        second;
    logic [3:0]  band_a;
    logic [3:0]  band_b;
    logic [15:0] count_a;
    logic [15:0] count_low;
    logic [2:0]  group_index;
    logic [23:0] gain_base;
    logic [25:0] best_gain;
    logic [26:0] best_distance;
    logic [1:0]  best_group;
    logic [15:0] gate_timer;
    logic        lost_seen;

    // pending ratio write
    logic        write_pending;
    logic        write_hop;
    logic [29:0] write_value;

    // calibration and record
    logic [29:0] cal_ratio;
    logic [29:0] record_ratio;
    logic [25:0] cal_gain;

    // hop check
    logic signed [40:0] hop_low;
    logic signed [40:0] hop_high;
    logic signed [40:0] hop_shift;
    logic               hop_window_ok;

    // -------------------------------------------------------------------------
    // Arithmetic
    // -------------------------------------------------------------------------

    logic signed [16:0] error_a;
    logic signed [16:0] error_b;
    logic        [16:0] magnitude_a;
    logic        [16:0] magnitude_b;
    logic        [16:0] step_counts;
    logic               keep_a;
    logic               fast_a;
    logic               fast_b;
    logic               at_end;
    logic               straddled;
    logic               recount_done;
    logic               judged_keep_a;
    logic        [16:0] judged_magnitude;
    logic        [16:0] judged_step;
    logic        [25:0] group_gain;
    logic signed [27:0] group_error;
    logic        [26:0] group_distance;
    logic signed [24:0] frac_delta;
    logic signed [30:0] ratio_delta;

    assign count       = edge_count - count_start;
    assign error_a     = $signed({1'b0, count_a}) - $signed({1'b0, BRACKET_CYCLES});
    assign error_b     = $signed({1'b0, count}) - $signed({1'b0, BRACKET_CYCLES});
    assign magnitude_a = error_a < 0 ? -error_a : error_a;
    assign magnitude_b = error_b < 0 ? -error_b : error_b;
    assign step_counts = count_a > count ? {1'b0, count_a - count} : {1'b0, count - count_a};

    // A recount walks on while both counts lie on one side of the target
    // and a band is left beyond; its first count is judged alone
    assign fast_a           = count_a > BRACKET_CYCLES;
    assign fast_b           = count > BRACKET_CYCLES;
    assign at_end           = fast_b ? band == 4'd15 : band == 4'd0;
    assign straddled        = fast_a != fast_b || count == BRACKET_CYCLES;
    assign recount_done     = at_end || (second ? straddled : count == BRACKET_CYCLES);
    assign judged_keep_a    = second && keep_a;
    assign judged_magnitude = judged_keep_a ? magnitude_a : magnitude_b;
    assign judged_step      = second ? step_counts : 17'd0;

    // Keep the band with the smaller error, the lower code on a tie
    assign keep_a = magnitude_a < magnitude_b || (magnitude_a == magnitude_b && band_a < band);

    // gain of group g, scaled by 256: counts over the gain codes times the ratio,
    // times (16 + step * g) / 16
    assign group_gain     = gain_base * (6'd16 + group_step * group_index[1:0]);
    assign group_error    = $signed({2'b0, group_gain}) - $signed({4'b0, gain_target, 12'd0} >> 4);
    assign group_distance = group_error < 0 ? -group_error : group_error;

    assign frac_delta     = $signed({1'b0, write_value[23:0]}) - $signed({1'b0, cal_ratio[23:0]});
    assign ratio_delta    = $signed({1'b0, write_value}) - $signed({1'b0, record_ratio});
    assign hop_window_ok  = write_value[29:24] == cal_ratio[29:24]
                            && (frac_delta < 0 ? -frac_delta : frac_delta) <= $signed(HOP_WINDOW);

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            close_mode    <= CLOSE_COLD;
            timer         <= '0;
            count_start   <= '0;
            search_step   <= '0;
            second        <= 1'b0;
            band_a        <= '0;
            band_b        <= '0;
            count_a       <= '0;
            count_low     <= '0;
            group_index   <= '0;
            gain_base     <= '0;
            best_gain     <= '0;
            best_distance <= '0;
            best_group    <= '0;
            gate_timer    <= '0;
            lost_seen     <= 1'b0;
            write_pending <= 1'b0;
            write_hop     <= 1'b0;
            write_value   <= {6'd30, 24'h801000};
            ratio_active  <= {6'd30, 24'h801000};
            cal_ratio     <= {6'd30, 24'h801000};
            record_ratio  <= {6'd30, 24'h801000};
            cal_gain      <= '0;
            hop_low       <= '0;
            hop_high      <= '0;
            hop_shift     <= '0;
            en_bias       <= 1'b0;
            en_osc        <= 1'b0;
            en_cml        <= 1'b0;
            en_dac        <= 1'b0;
            preset        <= 1'b0;
            preset_code   <= CODE_START;
            band          <= START_BAND;
            group         <= '0;
            gate_en       <= 1'b0;
            div_run       <= 1'b0;
            pump_run      <= 1'b0;
            lock_enable   <= 1'b0;
            lock_restart  <= 1'b0;
            sar_start     <= 1'b0;
            lost_ack      <= 1'b0;
            codes_valid   <= 1'b0;
            cal_fail      <= 1'b0;
            hop_taken     <= 1'b0;
            record        <= '0;
            cal_error     <= '0;
            gain_count    <= '0;
        end else begin
            sar_start    <= 1'b0;
            lock_restart <= 1'b0;
            timer        <= timer + 16'd1;

            // gate wait after standby exit
            if (gate_timer != 16'd0) begin
                gate_timer <= gate_timer - 16'd1;
                if (gate_timer == 16'd1)
                    gate_en <= 1'b1;
            end

            if (ratio_write) begin
                write_pending <= 1'b1;
                write_hop     <= ratio_hop;
                write_value   <= ratio_value;
            end

            case (state)

                // ---- off until enabled
                IDLE: begin
                    if (write_pending && !ratio_write) begin
                        ratio_active  <= write_value;
                        write_pending <= 1'b0;
                    end else if (enable && !write_pending) begin
                        state <= POWER_UP;
                        timer <= '0;
                    end
                end

                // ---- bias on, pump off, vctrl preset to 0.84 V
                POWER_UP: begin
                    if (timer >= {4'd0, preset_wait} && ratio_idle) begin
                        state       <= SEARCH_SETTLE;
                        timer       <= '0;
                        search_step <= 3'd4;
                    end
                end

                // ---- binary search from band 8, 256 cycles a step
                SEARCH_SETTLE: begin
                    if (timer == BAND_SETTLE) begin
                        state       <= SEARCH_COUNT;
                        timer       <= '0;
                        count_start <= edge_count;
                    end
                end

                SEARCH_COUNT: begin
                    if (timer == SEARCH_CYCLES) begin
                        timer <= '0;
                        if (search_step != 3'd0) begin
                            band        <= count > SEARCH_CYCLES ? band + {1'b0, search_step}
                                                                 : band - {1'b0, search_step};
                            search_step <= search_step >> 1;
                            state       <= SEARCH_SETTLE;
                        end else begin
                            // band code 0 is the highest frequency
                            if (count > SEARCH_CYCLES) begin
                                band_a <= band;
                                band_b <= band == 4'd15 ? band : band + 4'd1;
                            end else begin
                                band_a <= band == 4'd0 ? band : band - 4'd1;
                                band_b <= band;
                                band   <= band == 4'd0 ? band : band - 4'd1;
                            end
                            second <= 1'b0;
                            state  <= BRACKET_SETTLE;
                        end
                    end
                end

                // ---- both bracketing bands, 2048 cycles each
                BRACKET_SETTLE, RECOUNT_SETTLE: begin
                    if (timer == (state == RECOUNT_SETTLE && !second ? {4'd0, preset_wait}
                                                                     : BAND_SETTLE)) begin
                        if (state == RECOUNT_SETTLE) state <= RECOUNT_COUNT;
                        else                         state <= BRACKET_COUNT;
                        timer       <= '0;
                        count_start <= edge_count;
                    end
                end

                BRACKET_COUNT: begin
                    if (timer == BRACKET_CYCLES) begin
                        timer <= '0;
                        if (!second) begin
                            count_a <= count;
                            band    <= band_b;
                            second  <= 1'b1;
                            state   <= BRACKET_SETTLE;
                        end else begin
                            band        <= keep_a ? band_a : band_b;
                            cal_error   <= keep_a ? error_a[15:0] : error_b[15:0];
                            preset_code <= CODE_GAIN_LOW;
                            second      <= 1'b0;
                            state       <= GAIN_SETTLE;
                        end
                    end
                end

                // ---- recount in the chosen group: the kept band, then one
                //      band at a time towards the target until two counts
                //      straddle it, because a group also moves the frequency
                RECOUNT_COUNT: begin
                    if (timer == BRACKET_CYCLES) begin
                        timer   <= '0;
                        count_a <= count;
                        band_a  <= band;
                        second  <= 1'b1;
                        if (recount_done) begin
                            band      <= judged_keep_a ? band_a : band;
                            cal_error <= judged_keep_a ? error_a[15:0] : error_b[15:0];
                            if ({judged_magnitude, 1'b0} > judged_step + 17'd2)
                                // above half a step plus one count
                                state <= FAILED;
                            else
                                state <= CLOSE_HOLD;
                        end else begin
                            band  <= fast_b ? band + 4'd1 : band - 4'd1;
                            state <= RECOUNT_SETTLE;
                        end
                    end
                end

                // ---- gain from 0.7 and 1.1 V, 4096 cycles each
                GAIN_SETTLE: begin
                    if (timer == {4'd0, preset_wait}) begin
                        state       <= GAIN_COUNT;
                        timer       <= '0;
                        count_start <= edge_count;
                    end
                end

                GAIN_COUNT: begin
                    if (timer == GAIN_CYCLES) begin
                        timer <= '0;
                        if (!second) begin
                            count_low   <= count;
                            preset_code <= CODE_GAIN_HIGH;
                            second      <= 1'b1;
                            state       <= GAIN_SETTLE;
                        end else if (count <= count_low || count - count_low > 16'd1023) begin
                            gain_count <= count[11:0] - count_low[11:0];
                            state      <= FAILED;
                        end else begin
                            gain_count    <= count[11:0] - count_low[11:0];
                            gain_base     <= (count[13:0] - count_low[13:0]) * {ratio_active[29:20]};
                            group_index   <= '0;
                            best_distance <= '1;
                            state         <= GROUP_SELECT;
                        end
                    end
                end

                // ---- group nearest the target gain
                GROUP_SELECT: begin
                    if (group_index == 3'd4) begin
                        group       <= best_group;
                        cal_gain    <= best_gain;
                        preset_code <= CODE_START;
                        second      <= 1'b0;
                        timer       <= '0;
                        state       <= RECOUNT_SETTLE;
                    end else begin
                        if (group_distance < best_distance) begin
                            best_distance <= group_distance;
                            best_gain     <= group_gain;
                            best_group    <= group_index[1:0];
                        end
                        group_index <= group_index + 3'd1;
                    end
                end

                // ---- close the loop: divider held, released on a rising edge,
                //      detector enabled on the next falling edge
                CLOSE_HOLD: begin
                    div_run     <= 1'b0;
                    pump_run    <= 1'b0;
                    lock_enable <= 1'b0;
                    if (timer == 16'd2) begin
                        state <= CLOSE_RELEASE;
                        timer <= '0;
                    end
                end

                CLOSE_RELEASE: begin
                    preset      <= 1'b0;
                    en_dac      <= 1'b0;
                    div_run     <= 1'b1;
                    pump_run    <= 1'b1;
                    lock_enable <= 1'b1;
                    if (close_mode == CLOSE_EXIT)
                        gate_timer <= gate_wait == 16'd0 ? 16'd1 : gate_wait;
                    timer <= '0;
                    state <= ACQUIRE;
                end

                ACQUIRE: begin
                    if (relocked) begin
                        if (close_mode == CLOSE_COLD) begin
                            codes_valid <= 1'b1;
                            cal_ratio   <= ratio_active;
                            gate_en     <= 1'b1;
                        end
                        sar_start <= 1'b1;
                        state     <= RECORD;
                    end else if (timer == ACQUIRE_LIMIT) begin
                        if (close_mode == CLOSE_COLD) state <= FAILED;
                        else                          state <= POWER_UP;
                        timer <= '0;
                    end
                end

                // ---- vctrl record, rounded by the DAC's half-code shift
                RECORD, STBY_RECORD: begin
                    en_dac <= 1'b1;
                    if (sar_done) begin
                        record       <= sar_code;
                        record_ratio <= ratio_active;
                        en_dac       <= 1'b0;
                        timer        <= '0;
                        if (state == STBY_RECORD) state <= STBY_GATE;
                        else                      state <= RUN;
                    end
                end

                RUN: begin
                    if (relocked) begin
                        sar_start <= 1'b1;
                        state     <= RECORD;
                    end
                end

                // ---- hop: predicted vctrl from the record and the gain
                HOP_CHECK: begin
                    hop_low   <= $signed({1'b0, 6'd0 + CODE_LOW}  - {1'b0, record}) * $signed({1'b0, cal_gain, 2'b00});
                    hop_high  <= $signed({1'b0, 6'd0 + CODE_HIGH} - {1'b0, record}) * $signed({1'b0, cal_gain, 2'b00});
                    // the gain spans the 26 codes from CODE_GAIN_LOW to CODE_GAIN_HIGH
                    hop_shift <= (ratio_delta * 13) >>> 1;
                    state     <= HOP_DECIDE;
                end

                HOP_DECIDE: begin
                    if (hop_window_ok && hop_shift >= hop_low && hop_shift <= hop_high) begin
                        ratio_active <= write_value;
                        hop_taken    <= 1'b1;
                        lock_restart <= 1'b1;
                        state        <= RUN;
                    end else begin
                        ratio_active <= write_value;
                        hop_taken    <= 1'b0;
                        codes_valid  <= 1'b0;
                        gate_en      <= 1'b0;
                        state        <= POWER_UP;
                        timer        <= '0;
                    end
                end

                // ---- standby entry
                STBY_GATE: begin
                    gate_en     <= 1'b0;
                    gate_timer  <= '0;
                    lock_enable <= 1'b0;
                    if (timer == GATE_SETTLE)
                        state <= STBY_OFF;
                end

                STBY_OFF: begin
                    gate_en     <= 1'b0;
                    gate_timer  <= '0;
                    lock_enable <= 1'b0;
                    pump_run    <= 1'b0;
                    div_run     <= 1'b0;
                    en_osc      <= 1'b0;
                    en_cml      <= 1'b0;
                    en_dac      <= 1'b0;
                    preset      <= 1'b0;
                    state       <= STANDBY;
                end

                // ---- standby exit
                STANDBY: begin
                    if (!stby_req) begin
                        en_osc <= 1'b1;
                        en_cml <= 1'b1;
                        timer  <= '0;
                        if (codes_valid) begin
                            en_dac      <= 1'b1;
                            preset_code <= record;
                            preset      <= 1'b1;
                            state       <= EXIT_RESTORE;
                        end else begin
                            state <= POWER_UP;
                        end
                    end
                end

                EXIT_RESTORE: begin
                    if (timer == {4'd0, preset_wait}) begin
                        close_mode <= CLOSE_EXIT;
                        timer      <= '0;
                        state      <= CLOSE_HOLD;
                    end
                end

                // ---- reference loss: pump off, codes held, output runs on
                RECOVER: begin
                    pump_run    <= 1'b0;
                    lock_enable <= 1'b0;
                    lost_ack    <= 1'b1;
                    if (lost)
                        timer <= '0;
                    else if (timer == GOOD_CYCLES) begin
                        lost_ack <= 1'b0;
                        timer    <= '0;
                        if (codes_valid) begin
                            close_mode <= CLOSE_RECOVER;
                            state      <= CLOSE_HOLD;
                        end else begin
                            state <= POWER_UP;
                        end
                    end
                end

                FAILED: begin
                    lost_ack    <= lost;
                    cal_fail    <= 1'b1;
                    gate_en     <= 1'b0;
                    pump_run    <= 1'b0;
                    lock_enable <= 1'b0;
                    preset      <= 1'b1;
                    en_dac      <= 1'b1;
                    preset_code <= CODE_START;
                end

                default: state <= IDLE;
            endcase

            // -----------------------------------------------------------------
            // Events that take over from any state
            // -----------------------------------------------------------------

            if (state == POWER_UP && timer == 16'd0) begin
                // calibration starts: codes invalid, cold-start settings
                close_mode  <= CLOSE_COLD;
                codes_valid <= 1'b0;
                cal_fail    <= 1'b0;
                gate_en     <= 1'b0;
                gate_timer  <= '0;
                en_bias     <= 1'b1;
                en_osc      <= 1'b1;
                en_cml      <= 1'b1;
                en_dac      <= 1'b1;
                preset      <= 1'b1;
                preset_code <= CODE_START;
                band        <= START_BAND;
                group       <= '0;
                div_run     <= 1'b1;
                pump_run    <= 1'b0;
                lock_enable <= 1'b0;
            end

            if (!enable && state != IDLE) begin
                state       <= IDLE;
                en_bias     <= 1'b0;
                en_osc      <= 1'b0;
                en_cml      <= 1'b0;
                en_dac      <= 1'b0;
                preset      <= 1'b0;
                gate_en     <= 1'b0;
                gate_timer  <= '0;
                div_run     <= 1'b0;
                pump_run    <= 1'b0;
                lock_enable <= 1'b0;
                lost_ack    <= 1'b0;
                codes_valid <= 1'b0;
            end else if (lost && state != IDLE && state != RECOVER && state != FAILED
                         && state != STBY_OFF && state != STANDBY) begin
                // the reference came back after a loss
                state       <= RECOVER;
                timer       <= '0;
                pump_run    <= 1'b0;
                lock_enable <= 1'b0;
                lost_ack    <= 1'b1;
            end else if (write_pending && !ratio_write && state != IDLE && state != RECORD
                         && state != HOP_CHECK && state != HOP_DECIDE && state != RECOVER) begin
                write_pending <= 1'b0;
                if (write_hop && state == RUN && codes_valid) begin
                    state <= HOP_CHECK;
                end else begin
                    ratio_active <= write_value;
                    hop_taken    <= 1'b0;
                    codes_valid  <= 1'b0;
                    gate_en      <= 1'b0;
                    gate_timer   <= '0;
                    if (state != STBY_RECORD && state != STBY_GATE && state != STBY_OFF
                        && state != STANDBY) begin
                        state <= POWER_UP;
                        timer <= '0;
                    end
                end
            end else if (stby_req && (state == RUN || (state >= POWER_UP && state <= ACQUIRE)
                                      || state == FAILED)) begin
                timer <= '0;
                if (state == RUN) begin
                    sar_start <= 1'b1;
                    state     <= STBY_RECORD;
                end else begin
                    if (state != ACQUIRE || close_mode == CLOSE_COLD)
                        codes_valid <= 1'b0;
                    state <= STBY_OFF;
                end
            end
        end
    end

    assign calibrating = (state >= POWER_UP && state <= CHECK)
                         || ((state == CLOSE_HOLD || state == CLOSE_RELEASE || state == ACQUIRE)
                             && close_mode == CLOSE_COLD);
    assign standby     = state == STBY_OFF || state == STANDBY;

endmodule
