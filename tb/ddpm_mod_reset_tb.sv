// Asynchronous reset of ddpm_mod at points around the clock edges, counting unknown outputs.
`timescale 1ns/1ps

module ddpm_mod_reset_tb;

    localparam real HALF_PERIOD = 1000.0;  // 500 kHz clock
    localparam real SAMPLE_TIME = 50.0;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] code  = 4'd15;
    logic       stream;

    string record_path;
    int    record;
    bit    armed        = 1'b0;  // set once reset has first been asserted
    int    events       = 0;
    int    samples      = 0;
    int    unknown      = 0;
    int    held_checks  = 0;
    int    held_failures = 0;

    ddpm_mod dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .code   (code),
        .stream (stream)
    );

    // OUTPUT MONITOR
    // Every change of the stream and a fixed grid of samples are checked. The grid runs
    // 1 ps behind, so a reset in the same time step has settled when it is read.
    always @(stream) begin
        if (armed) begin
            samples++;
            if ($isunknown(stream))
                unknown++;
        end
    end

    initial begin
        #0.001;
        forever begin
            if (armed) begin
                samples++;
                if ($isunknown(stream))
                    unknown++;
                if (!rst_n) begin
                    held_checks++;
                    if (stream !== 1'b0)
                        held_failures++;
                end
            end
            #(SAMPLE_TIME);
        end
    end

    always @(negedge rst_n) begin
        #0.001 armed = 1'b1;
    end

    // CLOCK AND RESET STEPS
    task automatic cycles(input int count);
        repeat (count) begin
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD) clk = 1'b0;
        end
    endtask

    task automatic note(input string kind);
        events++;
        $fdisplay(record, "EVENT n=%0d time_ns=%0.3f k=%0d kind=%s", events, $realtime, dut.k, kind);
    endtask

    initial begin
        if (!$value$plusargs("record=%s", record_path)) begin
            $display("ddpm_mod_reset_tb: +record=FILE is required");
            $finish;
        end
        record = $fopen(record_path, "w");
        if (record == 0) begin
            $display("ddpm_mod_reset_tb: cannot write %s", record_path);
            $finish;
        end

        // Clock running before the first reset, output unknown and not counted
        cycles(3);

        // Between edges, clock running
        #(HALF_PERIOD / 3) rst_n = 1'b0;
        note("low_phase");
        #(HALF_PERIOD / 3) rst_n = 1'b1;
        cycles(5);
        #(HALF_PERIOD / 2) clk = 1'b1;
        #(HALF_PERIOD / 4) rst_n = 1'b0;
        note("high_phase");
        #(HALF_PERIOD / 4) clk = 1'b0;
        #(HALF_PERIOD / 2) rst_n = 1'b1;
        cycles(11);

        // At a rising edge, in both orders within the time step
        #(HALF_PERIOD) begin
            clk   = 1'b1;
            rst_n = 1'b0;
        end
        note("rising_edge_clock_first");
        #(HALF_PERIOD) clk = 1'b0;
        #(HALF_PERIOD / 2) rst_n = 1'b1;
        cycles(7);
        #(HALF_PERIOD) begin
            rst_n = 1'b0;
            clk   = 1'b1;
        end
        note("rising_edge_reset_first");
        #(HALF_PERIOD) clk = 1'b0;
        #(HALF_PERIOD / 2) rst_n = 1'b1;
        cycles(9);
        #(HALF_PERIOD) fork
            clk   = 1'b1;
            rst_n = 1'b0;
        join
        note("rising_edge_forked");
        #(HALF_PERIOD) clk = 1'b0;
        #(HALF_PERIOD / 2) rst_n = 1'b1;
        cycles(2);

        // At a falling edge
        #(HALF_PERIOD) clk = 1'b1;
        #(HALF_PERIOD) begin
            clk   = 1'b0;
            rst_n = 1'b0;
        end
        note("falling_edge");
        #(HALF_PERIOD / 2) rst_n = 1'b1;
        cycles(13);

        // Released at a rising edge
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        note("release_at_rising_edge");
        #(HALF_PERIOD / 2) fork
            clk   = 1'b1;
            rst_n = 1'b1;
        join
        #(HALF_PERIOD) clk = 1'b0;
        cycles(6);

        // Held over many edges
        code = 4'd8;
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        note("held_over_edges");
        cycles(20);
        #(HALF_PERIOD / 2) rst_n = 1'b1;
        cycles(4);

        // Glitch of 1 ns in the high phase
        code = 4'd15;
        #(HALF_PERIOD) clk = 1'b1;
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        note("glitch");
        #1 rst_n = 1'b1;
        #(HALF_PERIOD / 2 - 1) clk = 1'b0;
        cycles(10);

        // Clock stopped low, reset asserted and released, clock restarted
        #(HALF_PERIOD * 7) rst_n = 1'b0;
        note("stopped_low");
        #(HALF_PERIOD * 20) rst_n = 1'b1;
        #(HALF_PERIOD * 5);
        cycles(12);

        // Clock stopped high
        #(HALF_PERIOD) clk = 1'b1;
        #(HALF_PERIOD * 9) rst_n = 1'b0;
        note("stopped_high");
        #(HALF_PERIOD * 20) rst_n = 1'b1;
        #(HALF_PERIOD * 3) clk = 1'b0;
        cycles(16);

        // Code changed while reset is asserted
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        note("code_change");
        code = 4'd5;
        #(HALF_PERIOD / 2) rst_n = 1'b1;
        cycles(16);

        $fdisplay(record, "DONE events=%0d samples=%0d unknown=%0d held_checks=%0d held_failures=%0d",
                  events, samples, unknown, held_checks, held_failures);
        $fclose(record);
        $finish;
    end

endmodule
