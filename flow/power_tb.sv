// Code 8 activity of the routed ddpm_mod for its power estimate.
`timescale 1ns/1ps

module power_tb;

    localparam int PERIOD  = 2000;  // 500 kHz
    localparam int SETTLE  = 32;
    localparam int WINDOW  = 64;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] code = 4'd8;
    wire        stream;
    int         edges = 0;
    string      vcd;

    ddpm_mod dut (.clk(clk), .rst_n(rst_n), .code(code), .stream(stream));

    always #(PERIOD / 2) clk = ~clk;

    always @(stream) edges++;

    // rst_n starts high and falls later, because a register model sees no reset edge at time 0
    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd=FILE given");
        #(PERIOD / 4) rst_n = 1'b0;
        #(PERIOD) rst_n = 1'b1;
        #(SETTLE * PERIOD);

        $dumpfile(vcd);
        $dumpvars(0, dut);
        edges = 0;
        #(WINDOW * PERIOD);
        $dumpflush;

        // Code 8 toggles the stream on every clock
        if (edges != WINDOW) $fatal(1, "stream made %0d edges in %0d clocks at code 8", edges, WINDOW);
        $display("stream_edges = %0d", edges);
        $finish;
    end

endmodule
