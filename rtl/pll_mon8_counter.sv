// ---------------------------------------------------------------------------
// pll_mon8_counter.sv    Gray-coded mon8 edge counter
// ---------------------------------------------------------------------------
module pll_mon8_counter #(
    parameter int WIDTH = 12
) (
    input  logic             mon8,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [1:0]       reset_sync;
    logic             counter_rst_n;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;

    // Reset release on mon8
    always_ff @(posedge mon8 or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign counter_rst_n = reset_sync[1];
    assign binary_next   = binary + 1'b1;

    // Counter and Gray copy
    // gray is read on clk, so it must leave this block straight from flops.
    always_ff @(posedge mon8 or negedge counter_rst_n)
        if (!counter_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end

endmodule
