// ----------------------------------------------------------------------------
// quadra_sequencer.sv    Start-up and calibration sequencer
// ----------------------------------------------------------------------------
module quadra_sequencer #(
    parameter int TARGET          = 1024,
    parameter int WINDOW          = 512,
    parameter int LONG_WINDOW     = 2048,
    parameter int SETTLE_SHORT    = 32,
    parameter int SETTLE_PRESET   = 256,
    parameter int SETTLE_LOCK     = 128,
    parameter int START_TOLERANCE = 256,
    parameter int START_DELTA     = 50,
    parameter int BIAS_MARGIN     = 3,
    parameter int LOCK_WINDOWS    = 4,
    parameter int LOCK_TRIES      = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        restart,
    input  logic [15:0] count_now,
    input  logic        alarm,
    output logic        osc_en,
    output logic        pump_en,
    output logic [2:0]  band,
    output logic [2:0]  vb,
    output logic [3:0]  icp,
    output logic [1:0]  preset,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    output logic [2:0]  fail_step,
    output logic [3:0]  state,
    output logic [2:0]  start_code,
    output logic [15:0] last_count,
    output logic [7:0]  windows,
    output logic [7:0]  lol_events
);

`include "gain_table.svh"

    // ------------------------------------------------------------------------
    // Codes
    // ------------------------------------------------------------------------

    localparam logic [3:0] S_IDLE   = 4'd0,
                           S_BIAS   = 4'd1,
                           S_BAND   = 4'd2,
                           S_COVER  = 4'd3,
                           S_GAIN   = 4'd4,
                           S_CLOSE  = 4'd5,
                           S_LOCKED = 4'd6,
                           S_FAIL   = 4'd7;

    localparam logic [2:0] STEP_NONE  = 3'd0,
                           STEP_BIAS  = 3'd1,
                           STEP_COVER = 3'd3,
                           STEP_LOCK  = 3'd5;

    localparam logic [2:0] P_ENTER = 3'd0,
                           P_FIRST = 3'd1,
                           P_SECOND = 3'd2,
                           P_NEXT  = 3'd3;

    localparam logic [1:0] PRESET_RELEASE = 2'd0,
                           PRESET_LOW     = 2'd1,
                           PRESET_MID     = 2'd2,
                           PRESET_HIGH    = 2'd3;

    localparam logic [1:0] E_IDLE   = 2'd0,
                           E_SETTLE = 2'd1,
                           E_COUNT  = 2'd2;

    localparam logic [15:0] TARGET_COUNT = 16'(TARGET);
    localparam logic [15:0] LONG_TARGET  = 16'(TARGET * LONG_WINDOW / WINDOW);

    // ------------------------------------------------------------------------
    // Count windows
    // ------------------------------------------------------------------------

    logic        measure_go;
    logic [8:0]  measure_settle;
    logic        measure_long;
    logic        measure_repeat;
    logic        abort;
    logic [1:0]  engine;
    logic [11:0] timer;
    logic        window_long;
    logic [15:0] snapshot;
    logic [15:0] count;
    logic        done;

    // Back-to-back windows share their boundary sample, so the count error
    // summed over them is exact to one count however many windows it spans.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            engine      <= E_IDLE;
            timer       <= '0;
            window_long <= 1'b0;
            snapshot    <= '0;
            count       <= '0;
            done        <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                engine <= E_IDLE;
            end else begin
                case (engine)
                    E_IDLE: if (measure_go) begin
                        timer       <= 12'(measure_settle);
                        window_long <= measure_long;
                        engine      <= E_SETTLE;
                    end
                    E_SETTLE: if (timer == 0) begin
                        snapshot <= count_now;
                        timer    <= window_long ? 12'(LONG_WINDOW - 1) : 12'(WINDOW - 1);
                        engine   <= E_COUNT;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                    E_COUNT: if (timer == 0) begin
                        count <= count_now - snapshot;
                        done  <= 1'b1;
                        if (measure_repeat) begin
                            snapshot <= count_now;
                            timer    <= 12'(WINDOW - 1);
                        end else begin
                            engine <= E_IDLE;
                        end
                    end else begin
                        timer <= timer - 1'b1;
                    end
                    default: engine <= E_IDLE;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Window arithmetic
    // ------------------------------------------------------------------------

    logic        alarm_seen;
    logic        alarm_rise;
    logic [15:0] count_band7;
    logic [15:0] count_low;
    logic [15:0] count_high;
    logic [15:0] count_mid;
    logic [15:0] count_min;
    logic [15:0] count_max;
    logic [15:0] band_error;
    logic [15:0] best_error;
    logic [15:0] difference;
    logic [12:0] difference_clipped;
    logic signed [17:0] window_error;
    logic signed [17:0] accumulated;
    logic signed [17:0] sum;
    logic [17:0] sum_magnitude;
    logic        in_start_range;
    logic        above_mid;
    logic        low_counts_higher;

    assign alarm_rise  = alarm && !alarm_seen;

    assign in_start_range = (count >= TARGET_COUNT - 16'(START_TOLERANCE)) &&
                            (count <= TARGET_COUNT + 16'(START_TOLERANCE));

    assign band_error = (count > TARGET_COUNT) ? count - TARGET_COUNT : TARGET_COUNT - count;

    assign count_min = (count_low < count_high) ? count_low : count_high;
    assign count_max = (count_low < count_high) ? count_high : count_low;

    // Either slope sign is accepted: the side preset is the one whose count
    // moves from the mid count towards the target.
    assign above_mid         = LONG_TARGET > count_mid;
    assign low_counts_higher = count_low >= count_high;

    assign difference = (count > count_mid) ? count - count_mid : count_mid - count;
    assign difference_clipped = (difference > 16'h1fff) ? 13'h1fff : difference[12:0];

    assign window_error  = 18'(signed'({2'b00, count})) - 18'(signed'({2'b00, TARGET_COUNT}));
    assign sum           = accumulated + window_error;
    assign sum_magnitude = sum[17] ? 18'(-sum) : 18'(sum);

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    logic [2:0] phase;
    logic [2:0] bias_code;
    logic       bias_done;
    logic [3:0] band_low;
    logic [3:0] band_high;
    logic [7:0] measured;
    logic [2:0] best_band;
    logic [2:0] cover_band;
    logic       neighbour_tried;
    logic [3:0] good_windows;
    logic [3:0] tries;
    logic [3:0] probe;

    assign probe = (band_low + band_high) >> 1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= S_IDLE;
            phase           <= P_ENTER;
            osc_en          <= 1'b0;
            pump_en         <= 1'b0;
            band            <= 3'd7;
            vb              <= 3'd0;
            icp             <= 4'd0;
            preset          <= PRESET_MID;
            lock            <= 1'b0;
            lol             <= 1'b0;
            cal_fail        <= 1'b0;
            fail_step       <= STEP_NONE;
            start_code      <= 3'd0;
            last_count      <= '0;
            windows         <= '0;
            lol_events      <= '0;
            alarm_seen      <= 1'b0;
            measure_go      <= 1'b0;
            measure_settle  <= '0;
            measure_long    <= 1'b0;
            measure_repeat  <= 1'b0;
            abort           <= 1'b0;
            bias_code       <= 3'd0;
            bias_done       <= 1'b0;
            band_low        <= 4'd0;
            band_high       <= 4'd7;
            measured        <= '0;
            best_band       <= 3'd0;
            best_error      <= '1;
            cover_band      <= 3'd0;
            neighbour_tried <= 1'b0;
            count_band7     <= '0;
            count_low       <= '0;
            count_high      <= '0;
            count_mid       <= '0;
            accumulated     <= '0;
            good_windows    <= '0;
            tries           <= '0;
        end else begin
            measure_go <= 1'b0;
            abort      <= 1'b0;
            alarm_seen <= alarm;

            if (done) begin
                last_count <= count;
                if (windows != 8'hff)
                    windows <= windows + 1'b1;
            end

            // stop, or start again from the top
            if (!run || restart) begin
                state          <= run ? S_BIAS : S_IDLE;
                phase          <= P_ENTER;
                abort          <= 1'b1;
                measure_repeat <= 1'b0;
                osc_en         <= 1'b0;
                pump_en        <= 1'b0;
                preset         <= PRESET_MID;
                lock           <= 1'b0;
                cal_fail       <= 1'b0;
                fail_step      <= STEP_NONE;
                bias_done      <= 1'b0;
                windows        <= '0;

            // The reference stopped for 64 divided-clock edges. The open window
            // counted over the gap, so it is dropped. The bias search runs again
            // unless it finished with its margin applied.
            end else if (alarm_rise && state != S_IDLE && state != S_FAIL) begin
                state          <= bias_done ? S_BAND : S_BIAS;
                phase          <= P_ENTER;
                abort          <= 1'b1;
                measure_repeat <= 1'b0;
                pump_en        <= 1'b0;
                preset         <= PRESET_MID;
                lock           <= 1'b0;
                lol            <= 1'b1;
                if (lol_events != 8'hff)
                    lol_events <= lol_events + 1'b1;

            end else begin
                case (state)

                    // --------------------------------------------------------
                    S_IDLE: begin
                        state <= S_BIAS;
                        phase <= P_ENTER;
                    end

                    // -------------------------------------------------------- bias search
                    S_BIAS: case (phase)
                        P_ENTER: begin
                            osc_en         <= 1'b1;
                            pump_en        <= 1'b0;
                            band           <= 3'd7;
                            vb             <= 3'd0;
                            preset         <= PRESET_MID;
                            bias_code      <= 3'd0;
                            bias_done      <= 1'b0;
                            measure_go     <= 1'b1;
                            measure_settle <= 9'(SETTLE_PRESET);
                            measure_long   <= 1'b0;
                            phase          <= P_FIRST;
                        end
                        P_FIRST: if (done) begin
                            count_band7 <= count;
                            if (in_start_range) begin
                                band           <= 3'd0;
                                measure_go     <= 1'b1;
                                measure_settle <= 9'(SETTLE_SHORT);
                                phase          <= P_SECOND;
                            end else begin
                                phase <= P_NEXT;
                            end
                        end
                        // A free-running divider counts alike at every band.
                        P_SECOND: if (done) begin
                            if (count >= count_band7 + 16'(START_DELTA)) begin
                                start_code <= bias_code;
                                vb         <= (bias_code > 3'(7 - BIAS_MARGIN)) ?
                                              3'd7 : bias_code + 3'(BIAS_MARGIN);
                                bias_done  <= 1'b1;
                                state      <= S_BAND;
                                phase      <= P_ENTER;
                            end else begin
                                phase <= P_NEXT;
                            end
                        end
                        P_NEXT: begin
                            if (bias_code == 3'd7) begin
                                state     <= S_FAIL;
                                cal_fail  <= 1'b1;
                                fail_step <= STEP_BIAS;
                            end else begin
                                bias_code      <= bias_code + 1'b1;
                                vb             <= bias_code + 1'b1;
                                band           <= 3'd7;
                                measure_go     <= 1'b1;
                                measure_settle <= 9'(SETTLE_SHORT);
                                phase          <= P_FIRST;
                            end
                        end
                        default: phase <= P_ENTER;
                    endcase

                    // -------------------------------------------------------- band search
                    S_BAND: case (phase)
                        P_ENTER: begin
                            pump_en        <= 1'b0;
                            preset         <= PRESET_MID;
                            band_low       <= 4'd0;
                            band_high      <= 4'd7;
                            band           <= 3'd3;
                            measured       <= '0;
                            best_error     <= '1;
                            measure_go     <= 1'b1;
                            measure_settle <= 9'(SETTLE_PRESET);
                            measure_long   <= 1'b0;
                            phase          <= P_FIRST;
                        end
                        P_FIRST: if (done) begin
                            measured[band] <= 1'b1;
                            if (band_error < best_error) begin
                                best_error <= band_error;
                                best_band  <= band;
                            end
                            // counts fall as the band code rises
                            if (count > TARGET_COUNT)
                                band_low <= {1'b0, band} + 1'b1;
                            else
                                band_high <= {1'b0, band};
                            phase <= P_NEXT;
                        end
                        P_NEXT: begin
                            if (band_low < band_high) begin
                                band           <= probe[2:0];
                                measure_go     <= 1'b1;
                                measure_settle <= 9'(SETTLE_SHORT);
                                phase          <= P_FIRST;
                            end else if (band_low <= 4'd7 && !measured[band_low[2:0]]) begin
                                band           <= band_low[2:0];
                                measure_go     <= 1'b1;
                                measure_settle <= 9'(SETTLE_SHORT);
                                phase          <= P_FIRST;
                            end else begin
                                cover_band      <= best_band;
                                neighbour_tried <= 1'b0;
                                state           <= S_COVER;
                                phase           <= P_ENTER;
                            end
                        end
                        default: phase <= P_ENTER;
                    endcase

                    // -------------------------------------------------------- coverage check
                    S_COVER: case (phase)
                        P_ENTER: begin
                            band           <= cover_band;
                            preset         <= PRESET_LOW;
                            measure_go     <= 1'b1;
                            measure_settle <= 9'(SETTLE_PRESET);
                            measure_long   <= 1'b0;
                            phase          <= P_FIRST;
                        end
                        P_FIRST: if (done) begin
                            count_low      <= count;
                            preset         <= PRESET_HIGH;
                            measure_go     <= 1'b1;
                            measure_settle <= 9'(SETTLE_PRESET);
                            phase          <= P_SECOND;
                        end
                        P_SECOND: if (done) begin
                            count_high <= count;
                            phase      <= P_NEXT;
                        end
                        // Band 7 is the lowest frequency, so a target above
                        // both counts is looked for one band code down.
                        P_NEXT: begin
                            if (count_min <= TARGET_COUNT && TARGET_COUNT <= count_max) begin
                                state <= S_GAIN;
                                phase <= P_ENTER;
                            end else if (!neighbour_tried && TARGET_COUNT > count_max &&
                                         cover_band != 3'd0) begin
                                cover_band      <= cover_band - 1'b1;
                                neighbour_tried <= 1'b1;
                                phase           <= P_ENTER;
                            end else if (!neighbour_tried && TARGET_COUNT < count_min &&
                                         cover_band != 3'd7) begin
                                cover_band      <= cover_band + 1'b1;
                                neighbour_tried <= 1'b1;
                                phase           <= P_ENTER;
                            end else begin
                                state     <= S_FAIL;
                                cal_fail  <= 1'b1;
                                fail_step <= STEP_COVER;
                                preset    <= PRESET_MID;
                            end
                        end
                        default: phase <= P_ENTER;
                    endcase

                    // -------------------------------------------------------- gain set
                    S_GAIN: case (phase)
                        P_ENTER: begin
                            preset         <= PRESET_MID;
                            measure_go     <= 1'b1;
                            measure_settle <= 9'(SETTLE_PRESET);
                            measure_long   <= 1'b1;
                            phase          <= P_FIRST;
                        end
                        P_FIRST: if (done) begin
                            count_mid <= count;
                            phase     <= P_NEXT;
                        end
                        P_NEXT: begin
                            preset         <= (above_mid == low_counts_higher) ? PRESET_LOW : PRESET_HIGH;
                            measure_go     <= 1'b1;
                            measure_settle <= 9'(SETTLE_PRESET);
                            measure_long   <= 1'b1;
                            phase          <= P_SECOND;
                        end
                        P_SECOND: if (done) begin
                            icp          <= pump_code(difference_clipped);
                            measure_long <= 1'b0;
                            state        <= S_CLOSE;
                            phase        <= P_ENTER;
                        end
                        default: phase <= P_ENTER;
                    endcase

                    // -------------------------------------------------------- loop close
                    S_CLOSE: case (phase)
                        P_ENTER: begin
                            preset         <= PRESET_RELEASE;
                            pump_en        <= 1'b1;
                            accumulated    <= '0;
                            good_windows   <= '0;
                            tries          <= '0;
                            measure_go     <= 1'b1;
                            measure_settle <= 9'(SETTLE_LOCK);
                            measure_long   <= 1'b0;
                            measure_repeat <= 1'b1;
                            phase          <= P_FIRST;
                        end
                        P_FIRST: if (done) begin
                            tries <= tries + 1'b1;
                            if (sum_magnitude <= 18'd1) begin
                                accumulated  <= sum;
                                good_windows <= good_windows + 1'b1;
                                if (good_windows == 4'(LOCK_WINDOWS - 1)) begin
                                    lock  <= 1'b1;
                                    lol   <= 1'b0;
                                    state <= S_LOCKED;
                                end
                            end else begin
                                accumulated  <= '0;
                                good_windows <= '0;
                                if (tries == 4'(LOCK_TRIES - 1)) begin
                                    state          <= S_FAIL;
                                    cal_fail       <= 1'b1;
                                    fail_step      <= STEP_LOCK;
                                    abort          <= 1'b1;
                                    measure_repeat <= 1'b0;
                                    pump_en        <= 1'b0;
                                    preset         <= PRESET_MID;
                                end
                            end
                        end
                        default: phase <= P_ENTER;
                    endcase

                    // -------------------------------------------------------- lock
                    S_LOCKED: if (done) begin
                        accumulated <= sum;
                        if (sum_magnitude > 18'd2) begin
                            lock           <= 1'b0;
                            lol            <= 1'b1;
                            abort          <= 1'b1;
                            measure_repeat <= 1'b0;
                            pump_en        <= 1'b0;
                            preset         <= PRESET_MID;
                            state          <= S_BAND;
                            phase          <= P_ENTER;
                            if (lol_events != 8'hff)
                                lol_events <= lol_events + 1'b1;
                        end
                    end

                    // --------------------------------------------------------
                    S_FAIL: begin
                        pump_en <= 1'b0;
                    end

                    default: state <= S_IDLE;
                endcase
            end
        end
    end

endmodule
