// Self-checking testbench of ddpm_mod against the frames of the Python reference.
`timescale 1ns/1ps

module ddpm_mod_tb;

    localparam int  SLOTS       = 16;
    localparam int  FRAMES      = 3;       // whole frames compared per code
    localparam real HALF_PERIOD = 1000.0;  // 500 kHz clock
    localparam real HOLD_TIME   = 20000.0; // clock stopped after reset
    localparam      RESET_CODE  = 4'd15;   // high in every slot but 0

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] code  = 4'd0;
    logic       stream;

    logic [SLOTS-1:0] expected [SLOTS];  // slot 0 in the MSB, as the file is written
    logic [SLOTS-1:0] observed;
    string            expected_path;
    string            record_path;
    int               record;
    int               frames   = 0;
    int               resets   = 0;
    int               failures = 0;
    logic             prior, cleared, held;  // stream before reset, 1 ns and 20 us after

    ddpm_mod dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .code   (code),
        .stream (stream)
    );

    task automatic cycle;
        #(HALF_PERIOD) clk = 1'b1;
        #(HALF_PERIOD) clk = 1'b0;
    endtask

    // Reset in the low phase, released before the next rising edge
    task automatic restart;
        #(HALF_PERIOD / 4) rst_n = 1'b0;
        #(HALF_PERIOD / 4) rst_n = 1'b1;
    endtask

    // EXPECTED FRAMES
    initial begin
        if (!$value$plusargs("expected=%s", expected_path) || !$value$plusargs("record=%s", record_path)) begin
            $display("ddpm_mod_tb: +expected=FILE and +record=FILE are required");
            $finish;
        end
        record = $fopen(record_path, "w");
        if (record == 0) begin
            $display("ddpm_mod_tb: cannot write %s", record_path);
            $finish;
        end

        // A missing file or short line leaves X in the table, so nothing is run then
        $readmemb(expected_path, expected);
        for (int n = 0; n < SLOTS; n++) begin
            if ($isunknown(expected[n])) begin
                $fdisplay(record, "ERROR expected frame of code %0d unreadable in %s", n, expected_path);
                $fclose(record);
                $finish;
            end
        end

        // WHOLE FRAMES FOR EVERY CODE
        // The first rising edge after reset registers slot 0, so sample n shows slot n mod 16
        for (int n = 0; n < SLOTS; n++) begin
            code = n[3:0];
            restart();
            for (int frame = 0; frame < FRAMES; frame++) begin
                for (int slot = 0; slot < SLOTS; slot++) begin
                    cycle();
                    observed[SLOTS - 1 - slot] = stream;
                end
                if (observed !== expected[n])
                    failures++;
                frames++;
                $fdisplay(record, "FRAME code=%0d frame=%0d stream=%b", n, frame, observed);
            end
        end

        // RESET FROM EVERY SLOT
        // Reset falls in the high phase in even slots and in the low phase in odd ones,
        // and the clock then stays where it was.
        code = RESET_CODE;
        for (int slot = 0; slot < SLOTS; slot++) begin
            restart();
            repeat (slot) cycle();
            #(HALF_PERIOD) clk = 1'b1;
            if (slot % 2 == 1) begin
                #(HALF_PERIOD) clk = 1'b0;
            end
            #(HALF_PERIOD / 2);
            prior  = stream;
            rst_n  = 1'b0;
            #1 cleared = stream;
            #(HOLD_TIME) held = stream;

            if (prior !== expected[RESET_CODE][SLOTS - 1 - slot] || cleared !== 1'b0 || held !== 1'b0)
                failures++;
            resets++;
            $fdisplay(record, "RESET code=%0d slot=%0d before=%b after=%b held=%b",
                      RESET_CODE, slot, prior, cleared, held);

            clk = 1'b0;
            #(HALF_PERIOD) rst_n = 1'b1;
        end

        $fdisplay(record, "DONE frames=%0d resets=%0d failures=%0d", frames, resets, failures);
        $fclose(record);
        $finish;
    end

endmodule
