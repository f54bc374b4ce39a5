// Real-number model of the gavota follower with its DDPM trim.
`timescale 1ns/1ps

module gavota_model (
    input  real  vin,
    input  logic stream,
    output real  vout,
    output real  vcmp
);

    // PARAMETERS
    real vdd;
    integer points;
    real locus_first, locus_step;                       // input of the first entry, spacing
    localparam int MAX_POINTS = 64;
    localparam int N = 0, SHARES = 5;                    // branch n, then branch p at shares 0 to 1
    real loci[SHARES + 1][MAX_POINTS];                  // vcmp trips against the input
    real rise_current, fall_current, load;              // output stage into the load
    real vcmp_rise_slew, vcmp_fall_slew;                // pumps on C_CMP
    real branch_delay, gate_delay, pump_delay;          // ns
    real cal_tau;                                       // ns
    real step;                                          // ns
    real duty;                                          // averaged stream

    function automatic string share_name(input integer share);
        case (share)
            0: return "low";
            1: return "quarter";
            2: return "half";
            3: return "three_quarters";
            default: return "high";
        endcase
    endfunction

    function automatic real parameter_value(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "gavota_model: no +%s=", name);
        return value;
    endfunction

    // Input at which a branch trips for a given vcmp. The loci fall with the input; beyond
    // the table the trip is held at its end inputs.
    function automatic real input_trip(input integer which, input real v);
        if (v >= loci[which][0]) return locus_first;
        for (int index = 0; index < points - 1; index++)
            if (v >= loci[which][index + 1] && loci[which][index] > loci[which][index + 1])
                return locus_first + locus_step * (index + (loci[which][index] - v)
                                                   / (loci[which][index] - loci[which][index + 1]));
        return locus_first + locus_step * (points - 1);
    endfunction

    initial begin
        vdd            = parameter_value("vdd_v");
        points         = $rtoi(parameter_value("locus_points"));
        locus_first    = 1e-3 * parameter_value("locus_first_mv");
        locus_step     = 1e-3 * parameter_value("locus_step_mv");
        if (points < 2 || points > MAX_POINTS || locus_step <= 0.0)
            $fatal(1, "gavota_model: the loci need 2 to %0d entries and a positive step", MAX_POINTS);
        for (int index = 0; index < points; index++) begin
            loci[N][index] = 1e-3 * parameter_value($sformatf("locus_n_%02d_mv", index));
            for (int share = 0; share < SHARES; share++)
                loci[share + 1][index] = 1e-3 * parameter_value($sformatf("locus_%s_%02d_mv", share_name(share), index));
        end
        rise_current   = 1e-9 * parameter_value("output_rise_current_na");
        fall_current   = 1e-9 * parameter_value("output_fall_current_na");
        load           = 1e-12 * parameter_value("load_pf");
        vcmp_rise_slew = parameter_value("vcmp_rise_slew_v_per_s");
        vcmp_fall_slew = parameter_value("vcmp_fall_slew_v_per_s");
        branch_delay   = 1e3 * parameter_value("branch_delay_us");
        gate_delay     = 1e3 * parameter_value("output_gate_delay_us");
        pump_delay     = 1e3 * parameter_value("pump_delay_us");
        cal_tau        = 1e3 * parameter_value("cal_time_constant_us");
        step           = parameter_value("step_ns");
        duty           = parameter_value("initial_duty");
        vout           = parameter_value("initial_out_v");
        vcmp           = parameter_value("initial_vcmp_v");
        if (step <= 0.0 || cal_tau <= 0.0 || load <= 0.0)
            $fatal(1, "gavota_model: step_ns, cal_time_constant_us and load_pf must be positive");
        if (branch_delay < 0.0 || gate_delay < 0.0 || pump_delay < 0.0)
            $fatal(1, "gavota_model: delays must not be negative");
    end

    // BRANCH DECISIONS
    // A branch decides high when its input lies above its trip at the present vcmp. Branch p
    // has a locus for each share of the calibration change injected into a_p, and trips
    // between the two shares nearest the averaged duty, interpolated along the input.
    real trip_p_now, trip_n_now;

    function automatic real trip_p(input real duty_now, input real v);
        real position, fraction;
        integer lower;
        position = (SHARES - 1) * (duty_now < 0.0 ? 0.0 : duty_now > 1.0 ? 1.0 : duty_now);
        lower = $rtoi(position);
        if (lower > SHARES - 2) lower = SHARES - 2;
        fraction = position - lower;
        return (1.0 - fraction) * input_trip(lower + 1, v) + fraction * input_trip(lower + 2, v);
    endfunction
    // Decisions start unknown, so that the first ones reach the gates below
    logic decide_p, decide_n;
    logic x_p, x_n;

    always @(decide_p) x_p <= #(branch_delay) decide_p;
    always @(decide_n) x_n <= #(branch_delay) decide_n;

    // OUTPUT STAGE AND PUMP GATES
    logic charge = 1'b0, discharge = 1'b0, pump_up = 1'b0, pump_down = 1'b0;

    always @(x_p or x_n) begin
        charge    <= #(gate_delay) x_p & ~x_n;
        discharge <= #(gate_delay) ~x_p & x_n;
        pump_up   <= #(pump_delay) ~x_p & ~x_n;
        pump_down <= #(pump_delay) x_p & x_n;
    end

    // INTEGRATION
    real seconds;

    initial begin
        #0;
        seconds = 1e-9 * step;
        forever begin
            #(step);
            duty = duty + step / cal_tau * ((stream === 1'b1 ? 1.0 : 0.0) - duty);

            trip_p_now = trip_p(duty, vcmp);
            trip_n_now = input_trip(N, vcmp);
            decide_p = vin > trip_p_now;
            decide_n = vout > trip_n_now;

            vout = vout + seconds / load * ((charge === 1'b1 ? rise_current : 0.0)
                                            - (discharge === 1'b1 ? fall_current : 0.0));
            vcmp = vcmp + seconds * ((pump_up === 1'b1 ? vcmp_rise_slew : 0.0)
                                     - (pump_down === 1'b1 ? vcmp_fall_slew : 0.0));
            if (vout > vdd) vout = vdd;
            if (vout < 0.0) vout = 0.0;
            if (vcmp > vdd) vcmp = vdd;
            if (vcmp < 0.0) vcmp = 0.0;
        end
    end

endmodule
