// ---------------------------------------------------------------------------
// pll_ctrl.sv    PLL calibration and control logic, top level
// ---------------------------------------------------------------------------
module pll_ctrl #(
    parameter logic [15:0] GAIN_DEFAULT = 16'd1970
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mon8,
    input  logic        bus_we,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,
    output logic        pd,
    output logic        hold,
    output logic        pre,
    output logic [2:0]  sel,
    output logic [2:0]  band,
    output logic [2:0]  trim,
    output logic [2:0]  m,
    output logic [1:0]  a,
    output logic        div_rst,
    output logic        lock
);

    localparam int         COUNT_WIDTH   = 12;
    localparam logic [4:0] RATIO_DEFAULT = 5'd14;

    // -----------------------------------------------------------------------
    // Reset release on clk
    // -----------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // -----------------------------------------------------------------------
    // mon8 count
    // -----------------------------------------------------------------------
    logic [COUNT_WIDTH-1:0] mon8_gray;
    logic [COUNT_WIDTH-1:0] mon8_count;

    pll_mon8_counter #(.WIDTH(COUNT_WIDTH)) counter (
        .mon8  (mon8),
        .rst_n (rst_n),
        .gray  (mon8_gray)
    );

    pll_mon8_sync #(.WIDTH(COUNT_WIDTH)) sync (
        .clk   (clk),
        .rst_n (reset_n),
        .gray  (mon8_gray),
        .count (mon8_count)
    );

    // -----------------------------------------------------------------------
    // Registers, sequencer and monitor
    // -----------------------------------------------------------------------
    logic                   enable;
    logic                   restart;
    logic                   manual_band;
    logic                   manual_trim;
    logic [4:0]             divide_ratio;
    logic [2:0]             manual_band_value;
    logic [2:0]             manual_trim_value;
    logic [2:0]             start_code;
    logic [7:0]             start_cycles;
    logic [7:0]             tolerance;
    logic [15:0]            gain;
    logic [3:0]             state;
    logic [4:0]             active_ratio;
    logic                   lock_lost;
    logic                   no_clock;
    logic                   cal_fail;
    logic [11:0]            trim_difference;
    logic [COUNT_WIDTH-1:0] monitor_count;
    logic                   monitor_valid;
    logic                   monitor_fault;

    pll_registers #(
        .COUNT_WIDTH   (COUNT_WIDTH),
        .RATIO_DEFAULT (RATIO_DEFAULT),
        .GAIN_DEFAULT  (GAIN_DEFAULT)
    ) registers (
        .clk               (clk),
        .rst_n             (reset_n),
        .bus_we            (bus_we),
        .bus_addr          (bus_addr),
        .bus_wdata         (bus_wdata),
        .bus_rdata         (bus_rdata),
        .enable            (enable),
        .restart           (restart),
        .manual_band       (manual_band),
        .manual_trim       (manual_trim),
        .divide_ratio      (divide_ratio),
        .manual_band_value (manual_band_value),
        .manual_trim_value (manual_trim_value),
        .start_code        (start_code),
        .start_cycles      (start_cycles),
        .tolerance         (tolerance),
        .gain              (gain),
        .lock              (lock),
        .lock_lost         (lock_lost),
        .no_clock          (no_clock),
        .cal_fail          (cal_fail),
        .monitor_fault     (monitor_fault),
        .band              (band),
        .trim              (trim),
        .state             (state),
        .monitor_count     (monitor_count),
        .monitor_valid     (monitor_valid),
        .trim_difference   (trim_difference)
    );

    pll_sequencer #(
        .COUNT_WIDTH   (COUNT_WIDTH),
        .RATIO_DEFAULT (RATIO_DEFAULT)
    ) sequencer (
        .clk               (clk),
        .rst_n             (reset_n),
        .mon8_count        (mon8_count),
        .enable            (enable),
        .restart           (restart),
        .divide_ratio      (divide_ratio),
        .manual_band       (manual_band),
        .manual_trim       (manual_trim),
        .manual_band_value (manual_band_value),
        .manual_trim_value (manual_trim_value),
        .start_code        (start_code),
        .start_cycles      (start_cycles),
        .gain              (gain),
        .monitor_fault     (monitor_fault),
        .state             (state),
        .pd                (pd),
        .hold              (hold),
        .pre               (pre),
        .sel               (sel),
        .band              (band),
        .trim              (trim),
        .m                 (m),
        .a                 (a),
        .div_rst           (div_rst),
        .active_ratio      (active_ratio),
        .lock              (lock),
        .lock_lost         (lock_lost),
        .no_clock          (no_clock),
        .cal_fail          (cal_fail),
        .trim_difference   (trim_difference)
    );

    pll_monitor #(.COUNT_WIDTH(COUNT_WIDTH)) monitor (
        .clk          (clk),
        .rst_n        (reset_n),
        .mon8_count   (mon8_count),
        .lock         (lock),
        .band         (band),
        .trim         (trim),
        .sel          (sel),
        .divide_ratio (active_ratio),
        .tolerance    (tolerance),
        .count        (monitor_count),
        .valid        (monitor_valid),
        .fault        (monitor_fault)
    );

endmodule
