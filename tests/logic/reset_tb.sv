// ---------------------------------------------------------------------------
// reset_tb.sv    Icarus reset test of pll_ctrl outputs
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    localparam int OUTPUT_BITS = 35;
    localparam int RUN_CYCLES  = 400;

    logic        clk       = 1'b0;
    logic        rst_n     = 1'b0;
    logic        mon8      = 1'b0;
    logic        bus_we    = 1'b0;
    logic [3:0]  bus_addr  = 4'h0;
    logic [15:0] bus_wdata = 16'h0000;

    logic [15:0] bus_rdata;
    logic        pd, hold, pre, div_rst, lock;
    logic [2:0]  sel, band, trim, m;
    logic [1:0]  a;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int                     samples = 0;

    pll_ctrl dut (.*);

    assign outputs = {bus_rdata, pd, hold, pre, sel, band, trim, m, a, div_rst, lock};

    // 50 MHz reference, mon8 near 87.5 MHz and unrelated to it
    always #10.0   clk  = ~clk;
    always #5.713  mon8 = ~mon8;

    task automatic sample();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if ($isunknown(outputs[i]))
                unknown[i] = 1'b1;
        samples++;
    endtask

    initial begin
        // reset held over several edges of both clocks
        repeat (8) @(posedge clk);
        sample();
        @(negedge clk) rst_n = 1'b1;

        // enable with N = 16, then read every address in turn
        repeat (4) @(posedge clk);
        @(negedge clk) begin
            bus_we    = 1'b1;
            bus_addr  = 4'h0;
            bus_wdata = 16'h1001;
        end
        @(negedge clk) bus_we = 1'b0;

        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(negedge clk) bus_addr = 4'(cycle);
            if (cycle % 25 == 0)
                sample();
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
