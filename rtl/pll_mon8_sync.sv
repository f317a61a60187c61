// ---------------------------------------------------------------------------
// pll_mon8_sync.sv    mon8 count brought onto the reference clock
// ---------------------------------------------------------------------------
module pll_mon8_sync #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;
    logic [WIDTH-1:0] binary;

    // Two-flop synchroniser
    // Only one Gray bit moves per mon8 edge and mon8 edges are at least 8 ns
    // apart, so a sample is always the old or the new count. The flow must keep
    // the skew between the gray bits well under one mon8 period.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end

    // Gray to binary
    always_comb
        for (int i = 0; i < WIDTH; i++)
            binary[i] = ^(gray_sync >> i);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) count <= '0;
        else        count <= binary;

endmodule
