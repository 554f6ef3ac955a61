// ----------------------------------------------------------------------------
// quadra_logic.sv    Calibration, lock and register logic
// ----------------------------------------------------------------------------
module quadra_logic (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rst_n,
    output logic       logic_clk,
    input  logic       reg_sel,
    input  logic       reg_write,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       osc_en,
    output logic       pump_en,
    output logic [2:0] band,
    output logic [2:0] vb,
    output logic [3:0] icp,
    output logic [1:0] preset,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail
);

    // ------------------------------------------------------------------------
    // Clocks and resets
    // ------------------------------------------------------------------------

    logic logic_rst_n;
    logic div_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            logic_clk <= 1'b0;
        else
            logic_clk <= ~logic_clk;
    end

    quadra_reset_sync reset_logic (
        .clk        (logic_clk),
        .rst_n      (rst_n),
        .rst_sync_n (logic_rst_n)
    );

    quadra_reset_sync reset_div (
        .clk        (div_clk),
        .rst_n      (rst_n),
        .rst_sync_n (div_rst_n)
    );

    // ------------------------------------------------------------------------
    // Divided-clock count
    // ------------------------------------------------------------------------

    logic [15:0] count_gray;
    logic [15:0] count_gray_sync;
    logic [15:0] count_now;

    quadra_counter #(.WIDTH(16)) counter (
        .div_clk   (div_clk),
        .div_rst_n (div_rst_n),
        .gray      (count_gray)
    );

    quadra_sync #(.WIDTH(16)) sync_count (
        .clk   (logic_clk),
        .rst_n (logic_rst_n),
        .d     (count_gray),
        .q     (count_gray_sync)
    );

    always_comb begin
        count_now[15] = count_gray_sync[15];
        for (int k = 14; k >= 0; k--)
            count_now[k] = count_now[k + 1] ^ count_gray_sync[k];
    end

    // ------------------------------------------------------------------------
    // Reference watchdog
    // ------------------------------------------------------------------------

    logic toggle;
    logic alarm;
    logic alarm_sync;

    always_ff @(posedge logic_clk or negedge logic_rst_n) begin
        if (!logic_rst_n)
            toggle <= 1'b0;
        else
            toggle <= ~toggle;
    end

    quadra_watchdog #(.EDGES(64)) watchdog (
        .div_clk   (div_clk),
        .div_rst_n (div_rst_n),
        .toggle    (toggle),
        .alarm     (alarm)
    );

    quadra_sync #(.WIDTH(1)) sync_alarm (
        .clk   (logic_clk),
        .rst_n (logic_rst_n),
        .d     (alarm),
        .q     (alarm_sync)
    );

    // ------------------------------------------------------------------------
    // Sequencer and registers
    // ------------------------------------------------------------------------

    logic        run;
    logic        restart;
    logic        lock_held;
    logic        lol_held;
    logic [2:0]  fail_step;
    logic [3:0]  state;
    logic [2:0]  start_code;
    logic [15:0] last_count;
    logic [7:0]  windows;
    logic [7:0]  lol_events;

    quadra_sequencer sequencer (
        .clk        (logic_clk),
        .rst_n      (logic_rst_n),
        .run        (run),
        .restart    (restart),
        .count_now  (count_now),
        .alarm      (alarm_sync),
        .osc_en     (osc_en),
        .pump_en    (pump_en),
        .band       (band),
        .vb         (vb),
        .icp        (icp),
        .preset     (preset),
        .lock       (lock_held),
        .lol        (lol_held),
        .cal_fail   (cal_fail),
        .fail_step  (fail_step),
        .state      (state),
        .start_code (start_code),
        .last_count (last_count),
        .windows    (windows),
        .lol_events (lol_events)
    );

    quadra_registers registers (
        .clk        (logic_clk),
        .rst_n      (logic_rst_n),
        .reg_sel    (reg_sel),
        .reg_write  (reg_write),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_rdata  (reg_rdata),
        .run        (run),
        .restart    (restart),
        .lock       (lock_held),
        .lol        (lol_held | alarm_sync),
        .cal_fail   (cal_fail),
        .fail_step  (fail_step),
        .state      (state),
        .band       (band),
        .vb         (vb),
        .start_code (start_code),
        .icp        (icp),
        .last_count (last_count),
        .windows    (windows),
        .lol_events (lol_events)
    );

    // ------------------------------------------------------------------------
    // Status
    // ------------------------------------------------------------------------

    // The watchdog's alarm acts on the outputs directly, because the logic
    // clock has stopped when it fires.
    assign lock = lock_held & ~alarm;
    assign lol  = lol_held | alarm;

endmodule
