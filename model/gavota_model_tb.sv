// Sine testbench of the gavota model, writing time, input and output to a text file.
`timescale 1ns/1ps

module gavota_model_tb;

    real amplitude, frequency, duration, sample, step;
    real vin = 0.0;
    real vout, vcmp;
    real vdd;
    real out_sum;
    integer code, out_count, file;
    string path;
    logic clk = 1'b0, rst_n = 1'b0;
    logic stream;

    function automatic real plusarg_real(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "gavota_model_tb: no +%s=", name);
        return value;
    endfunction

    ddpm_mod modulator (.clk(clk), .rst_n(rst_n), .code(code[3:0]), .stream(stream));
    gavota_model dut (.vin(vin), .stream(stream), .vout(vout), .vcmp(vcmp));

    // STIMULUS
    // 500 kHz clock from 1 us, reset released at 3 us as in the benches
    initial begin
        vdd = plusarg_real("vdd_v");
        amplitude = plusarg_real("amplitude_v");
        frequency = plusarg_real("frequency_hz");
        duration = plusarg_real("duration_s");
        sample = plusarg_real("sample_ns");
        step = plusarg_real("step_ns");
        if (!$value$plusargs("code=%d", code) || code < 0 || code > 15)
            $fatal(1, "gavota_model_tb: +code= must be 0 to 15");
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "gavota_model_tb: no +out=");
        vin = vdd / 2.0;
        #1000;
        forever #1000 clk = ~clk;
    end

    initial #3000 rst_n = 1'b1;

    // RECORD
    // Each line holds the mean output over the sample interval, to keep the ripple from aliasing
    initial begin
        #0;
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "gavota_model_tb: cannot write %s", path);
        out_sum = 0.0;
        out_count = 0;
        fork
            forever begin
                #(step);
                vin = vdd / 2.0 + amplitude * $sin(2.0 * 3.14159265358979 * frequency * 1e-9 * $realtime);
                out_sum = out_sum + vout;
                out_count = out_count + 1;
            end
            forever begin
                #(sample);
                $fwrite(file, "%.9e %.9e %.9e\n", 1e-9 * $realtime, vin, out_sum / out_count);
                out_sum = 0.0;
                out_count = 0;
            end
        join_none
        #(1e9 * duration);
        $fclose(file);
        $finish;
    end

endmodule
