// ---------------------------------------------------------------------------
// pll_monitor.sv    output frequency monitor over 256 cycles
// ---------------------------------------------------------------------------
module pll_monitor #(
    parameter int COUNT_WIDTH = 12
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic [COUNT_WIDTH-1:0] mon8_count,
    input  logic                   lock,
    input  logic [2:0]             band,
    input  logic [2:0]             trim,
    input  logic [2:0]             sel,
    input  logic [4:0]             divide_ratio,
    input  logic [7:0]             tolerance,
    output logic [COUNT_WIDTH-1:0] count,
    output logic                   valid,
    output logic                   fault
);

    logic [7:0]             timer;
    logic [COUNT_WIDTH-1:0] snapshot;
    logic                   window_locked;
    logic                   lock_previous;
    logic [2:0]             band_previous;
    logic [2:0]             trim_previous;
    logic [2:0]             sel_previous;
    logic [4:0]             ratio_previous;

    logic                   restart;
    logic                   window_end;
    logic [COUNT_WIDTH-1:0] window_count;
    logic [COUNT_WIDTH-1:0] target;
    logic [COUNT_WIDTH-1:0] error;

    assign restart      = (lock && !lock_previous) || band != band_previous || trim != trim_previous ||
                          sel != sel_previous || divide_ratio != ratio_previous;
    assign window_end   = timer == 8'hff;
    assign window_count = mon8_count - snapshot;
    assign target       = COUNT_WIDTH'({divide_ratio, 5'b00000});
    assign error        = (window_count >= target) ? window_count - target : target - window_count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            timer          <= 8'd0;
            snapshot       <= '0;
            window_locked  <= 1'b0;
            lock_previous  <= 1'b0;
            band_previous  <= 3'd0;
            trim_previous  <= 3'd0;
            sel_previous   <= 3'd0;
            ratio_previous <= 5'd0;
            count          <= '0;
            valid          <= 1'b0;
            fault          <= 1'b0;
        end else begin
            lock_previous  <= lock;
            band_previous  <= band;
            trim_previous  <= trim;
            sel_previous   <= sel;
            ratio_previous <= divide_ratio;
            fault          <= 1'b0;

            // A count is valid only when lock held over its whole window.
            if (restart) begin
                timer         <= 8'd0;
                snapshot      <= mon8_count;
                window_locked <= lock;
                valid         <= 1'b0;
            end else begin
                timer         <= timer + 8'd1;
                window_locked <= window_locked && lock;
                if (!lock)
                    valid <= 1'b0;
                if (window_end) begin
                    snapshot      <= mon8_count;
                    count         <= window_count;
                    valid         <= window_locked && lock;
                    window_locked <= lock;
                    fault         <= window_locked && lock && error > COUNT_WIDTH'(tolerance);
                end
            end
        end

endmodule
