// ---------------------------------------------------------------------------
// pll_registers.sv    control and status register block
// ---------------------------------------------------------------------------
module pll_registers #(
    parameter int          COUNT_WIDTH   = 12,
    parameter logic [4:0]  RATIO_DEFAULT = 5'd14,
    parameter logic [15:0] GAIN_DEFAULT  = 16'd1970
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   bus_we,
    input  logic [3:0]             bus_addr,
    input  logic [15:0]            bus_wdata,
    output logic [15:0]            bus_rdata,

    output logic                   enable,
    output logic                   restart,
    output logic                   manual_band,
    output logic                   manual_trim,
    output logic [4:0]             divide_ratio,
    output logic [2:0]             manual_band_value,
    output logic [2:0]             manual_trim_value,
    output logic [2:0]             start_code,
    output logic [7:0]             start_cycles,
    output logic [7:0]             tolerance,
    output logic [15:0]            gain,

    input  logic                   lock,
    input  logic                   lock_lost,
    input  logic                   no_clock,
    input  logic                   cal_fail,
    input  logic                   monitor_fault,
    input  logic [2:0]             band,
    input  logic [2:0]             trim,
    input  logic [3:0]             state,
    input  logic [COUNT_WIDTH-1:0] monitor_count,
    input  logic                   monitor_valid,
    input  logic [11:0]            trim_difference
);

    // -----------------------------------------------------------------------
    // Addresses
    // -----------------------------------------------------------------------
    localparam logic [3:0] CONTROL    = 4'h0;
    localparam logic [3:0] STATUS     = 4'h1;
    localparam logic [3:0] MONITOR    = 4'h2;
    localparam logic [3:0] TOLERANCE  = 4'h3;
    localparam logic [3:0] GAIN       = 4'h4;
    localparam logic [3:0] MANUAL     = 4'h5;
    localparam logic [3:0] DIFFERENCE = 4'h6;
    localparam logic [3:0] START      = 4'h7;

    localparam logic [7:0] TOLERANCE_DEFAULT    = 8'd4;
    localparam logic [2:0] BAND_DEFAULT         = 3'd4;
    localparam logic [2:0] TRIM_DEFAULT         = 3'd3;
    localparam logic [2:0] START_CODE_DEFAULT   = 3'd0;
    localparam logic [7:0] START_CYCLES_DEFAULT = 8'd0;

    logic       lock_lost_sticky;
    logic       fault_sticky;
    logic       write_control;
    logic       write_status;
    logic [4:0] ratio_written;

    assign write_control = bus_we && bus_addr == CONTROL;
    assign write_status  = bus_we && bus_addr == STATUS;

    // N outside 12 to 16 is held at the nearer end.
    assign ratio_written = (bus_wdata[12:8] < 5'd12) ? 5'd12 :
                           (bus_wdata[12:8] > 5'd16) ? 5'd16 : bus_wdata[12:8];

    // -----------------------------------------------------------------------
    // Writes
    // -----------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable            <= 1'b0;
            restart           <= 1'b0;
            manual_band       <= 1'b0;
            manual_trim       <= 1'b0;
            divide_ratio      <= RATIO_DEFAULT;
            manual_band_value <= BAND_DEFAULT;
            manual_trim_value <= TRIM_DEFAULT;
            start_code        <= START_CODE_DEFAULT;
            start_cycles      <= START_CYCLES_DEFAULT;
            tolerance         <= TOLERANCE_DEFAULT;
            gain              <= GAIN_DEFAULT;
            lock_lost_sticky  <= 1'b0;
            fault_sticky      <= 1'b0;
        end else begin
            restart <= write_control && bus_wdata[1];

            if (write_control) begin
                enable       <= bus_wdata[0];
                manual_band  <= bus_wdata[2];
                manual_trim  <= bus_wdata[3];
                divide_ratio <= ratio_written;
            end

            if (bus_we && bus_addr == TOLERANCE)
                tolerance <= bus_wdata[7:0];

            if (bus_we && bus_addr == GAIN)
                gain <= bus_wdata;

            if (bus_we && bus_addr == MANUAL) begin
                manual_band_value <= bus_wdata[2:0];
                manual_trim_value <= bus_wdata[6:4];
            end

            if (bus_we && bus_addr == START) begin
                start_code   <= bus_wdata[2:0];
                start_cycles <= bus_wdata[15:8];
            end

            // Sticky flags clear on a written 1, but an event in the same cycle wins.
            if (write_status && bus_wdata[1]) lock_lost_sticky <= 1'b0;
            if (write_status && bus_wdata[4]) fault_sticky     <= 1'b0;
            if (lock_lost)                    lock_lost_sticky <= 1'b1;
            if (monitor_fault)                fault_sticky     <= 1'b1;
        end

    // -----------------------------------------------------------------------
    // Reads
    // -----------------------------------------------------------------------
    logic [15:0] read_value;

    always_comb
        case (bus_addr)
            CONTROL:    read_value = {3'b000, divide_ratio, 4'b0000, manual_trim, manual_band, 1'b0, enable};
            STATUS:     read_value = {state, 1'b0, trim, band, fault_sticky, cal_fail, no_clock,
                                      lock_lost_sticky, lock};
            MONITOR:    read_value = {monitor_valid, 3'b000, 12'(monitor_count)};
            TOLERANCE:  read_value = {8'h00, tolerance};
            GAIN:       read_value = gain;
            MANUAL:     read_value = {9'd0, manual_trim_value, 1'b0, manual_band_value};
            DIFFERENCE: read_value = {4'h0, trim_difference};
            START:      read_value = {start_cycles, 5'd0, start_code};
            default:    read_value = 16'h0000;
        endcase

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) bus_rdata <= 16'h0000;
        else        bus_rdata <= read_value;

endmodule
