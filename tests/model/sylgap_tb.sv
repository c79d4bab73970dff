// sylgap model testbench
`timescale 1ns/1ps

module sylgap_tb;

    // set values that make each effect large enough to measure
    localparam real vdd_nominal_v = 3.3;
    localparam real temp_nominal_c = 27.0;
    localparam real vref_code0_v = 0.47;
    localparam real trim_step_v = 0.002;
    localparam real tc1_per_c = 2e-5;
    localparam real tc2_per_c2 = -3e-7;
    localparam real tc3_per_c3 = 1e-9;
    localparam real tc4_per_c4 = -5e-12;
    localparam real vcurve_per_c = 4e-5;
    localparam real vcurve_temp_c = 40.0;
    localparam real supply_low_v = 2.3;
    localparam real supply_mid_v = 3.3;
    localparam real supply_high_v = 3.6;
    localparam real temp_cold_c = -40.0;
    localparam real temp_mild_c = 45.0;
    localparam real temp_warm_c = 60.0;
    localparam real temp_hot_c = 125.0;
    localparam int line_gain = 0;
    localparam int supply_gain_hf = 1;
    localparam int supply_pole = 2;
    localparam real vdd_min_v = 2.0;
    localparam real vdd_on_v = 2.2;
    localparam real startup_delay_low_s = 30e-6;
    localparam real startup_delay_mid_s = 20e-6;
    localparam real startup_delay_high_s = 15e-6;
    localparam real update_step_s = 10e-9;

    // Circuit figures of the model bench at typical, trimmed to code 15, on transistors with
    // the extracted core; model/refit.tcl writes them from the run that gave the defaults
    // run: model bench at typical, 27 C, 2026-12-25 20:58 UTC, commit ee0987f
    localparam real circuit_vref_code15_v = 0.500501;              // scan.txt at code 15
    localparam real circuit_trim_step_v = 0.0019507;               // scan.txt, least-squares step
    localparam real circuit_tc_ppm = 2.59324;                      // sweep.txt, box method
    localparam real circuit_cold_shift_v = -5.3573e-05;            // sweep.txt, -40 C less 27 C
    localparam real circuit_hot_shift_v = 3.8513e-05;              // sweep.txt, 125 C less 27 C
    localparam real circuit_settle_3v3_10us_s = 3.23226e-05;       // ramp_3v3_10us.txt, into 0.1 %
    localparam real circuit_settle_3v3_300us_s = 0.000195088;      // ramp_3v3_300us.txt, into 0.1 %
    localparam real circuit_settle_2v3_10us_s = 5.05523e-05;       // ramp_2v3_10us.txt, into 0.1 %
    localparam real circuit_settle_2v3_300us_s = 0.000254188;      // ramp_2v3_300us.txt, into 0.1 %
    localparam real circuit_gain_room_mid_v_per_v = 0.000770261;   // psrr_room_mid.txt at 10 kHz
    localparam real circuit_gain_room_low_v_per_v = 0.000841415;   // psrr_room_low.txt at 10 kHz
    localparam real circuit_gain_hot_mid_v_per_v = 0.00121899;     // psrr_hot_mid.txt at 10 kHz

    // convert to the timescale
    localparam real time_unit_s = 1e-9;
    localparam real update_step_ns = update_step_s / time_unit_s;
    localparam real pi = 3.14159265358979323846;

    // set the tolerances
    localparam real exact_tolerance_v = 1e-9;
    localparam real settle_fraction = 1e-3;
    localparam real line_tolerance = 1e-4;
    localparam real first_step_tolerance = 0.02;
    localparam real decay_point_tolerance = 0.02;
    localparam real decay_tau_tolerance = 1e-3;
    localparam real supply_dc_tolerance = 0.01;

    // Tolerances of the defaults against the circuit. Each catches a factor of 2 or a
    // sign in the parameters behind it.
    localparam real default_vref_tolerance_v = 1e-3;
    localparam real default_step_tolerance = 0.1;
    localparam real default_tc_tolerance = 0.4;
    localparam real default_shift_tolerance = 0.5;
    localparam real default_shift_floor_v = 20e-6;
    localparam real default_late_tolerance = 0.5;
    localparam real default_rejection_tolerance_db = 3.0;

    real vdd = 0.0;
    real temp = temp_nominal_c;
    logic [4:0] code = 5'd15;
    real vref;
    logic settled;

    real vdd_default = 0.0;
    real temp_default = 27.0;
    logic [4:0] code_default = 5'd15;
    real vref_default;
    logic settled_default;

    int checks = 0;
    int failures = 0;
    int self_checks = 0;
    int self_failures = 0;
    real crossing_ns = -1.0;
    bit core_expected = 1'b0;
    real rise_ns = -1.0;
    logic powered = 1'b0;
    int guard_samples = 0;
    int guard_faults = 0;

    // Give every point of the supply grid its own value, so that a row, a column or a
    // segment taken wrongly shows
    function automatic real grid_point(input int quantity, input int row, input int column);
        case (quantity)
            line_gain: return 1e-3 * (1.0 + 0.3 * row) * (1.0 + 0.6 * column);
            supply_gain_hf: return 0.05 * (1.0 + 0.15 * row) * (1.0 + 0.3 * column);
            default: return 200e3 * (1.0 + 0.2 * row) * (1.0 + 0.25 * column);
        endcase
    endfunction

    sylgap #(
        .vdd_nominal_v(vdd_nominal_v),
        .temp_nominal_c(temp_nominal_c),
        .vref_code0_v(vref_code0_v),
        .trim_step_v(trim_step_v),
        .tc1_per_c(tc1_per_c),
        .tc2_per_c2(tc2_per_c2),
        .tc3_per_c3(tc3_per_c3),
        .tc4_per_c4(tc4_per_c4),
        .vcurve_per_c(vcurve_per_c),
        .vcurve_temp_c(vcurve_temp_c),
        .supply_low_v(supply_low_v),
        .supply_mid_v(supply_mid_v),
        .supply_high_v(supply_high_v),
        .temp_cold_c(temp_cold_c),
        .temp_mild_c(temp_mild_c),
        .temp_warm_c(temp_warm_c),
        .temp_hot_c(temp_hot_c),
        .line_gain_cold_low_v_per_v(grid_point(line_gain, 0, 0)),
        .line_gain_cold_mid_v_per_v(grid_point(line_gain, 0, 1)),
        .line_gain_cold_high_v_per_v(grid_point(line_gain, 0, 2)),
        .line_gain_room_low_v_per_v(grid_point(line_gain, 1, 0)),
        .line_gain_room_mid_v_per_v(grid_point(line_gain, 1, 1)),
        .line_gain_room_high_v_per_v(grid_point(line_gain, 1, 2)),
        .line_gain_mild_low_v_per_v(grid_point(line_gain, 2, 0)),
        .line_gain_mild_mid_v_per_v(grid_point(line_gain, 2, 1)),
        .line_gain_mild_high_v_per_v(grid_point(line_gain, 2, 2)),
        .line_gain_warm_low_v_per_v(grid_point(line_gain, 3, 0)),
        .line_gain_warm_mid_v_per_v(grid_point(line_gain, 3, 1)),
        .line_gain_warm_high_v_per_v(grid_point(line_gain, 3, 2)),
        .line_gain_hot_low_v_per_v(grid_point(line_gain, 4, 0)),
        .line_gain_hot_mid_v_per_v(grid_point(line_gain, 4, 1)),
        .line_gain_hot_high_v_per_v(grid_point(line_gain, 4, 2)),
        .supply_gain_hf_cold_low_v_per_v(grid_point(supply_gain_hf, 0, 0)),
        .supply_gain_hf_cold_mid_v_per_v(grid_point(supply_gain_hf, 0, 1)),
        .supply_gain_hf_cold_high_v_per_v(grid_point(supply_gain_hf, 0, 2)),
        .supply_gain_hf_room_low_v_per_v(grid_point(supply_gain_hf, 1, 0)),
        .supply_gain_hf_room_mid_v_per_v(grid_point(supply_gain_hf, 1, 1)),
        .supply_gain_hf_room_high_v_per_v(grid_point(supply_gain_hf, 1, 2)),
        .supply_gain_hf_mild_low_v_per_v(grid_point(supply_gain_hf, 2, 0)),
        .supply_gain_hf_mild_mid_v_per_v(grid_point(supply_gain_hf, 2, 1)),
        .supply_gain_hf_mild_high_v_per_v(grid_point(supply_gain_hf, 2, 2)),
        .supply_gain_hf_warm_low_v_per_v(grid_point(supply_gain_hf, 3, 0)),
        .supply_gain_hf_warm_mid_v_per_v(grid_point(supply_gain_hf, 3, 1)),
        .supply_gain_hf_warm_high_v_per_v(grid_point(supply_gain_hf, 3, 2)),
        .supply_gain_hf_hot_low_v_per_v(grid_point(supply_gain_hf, 4, 0)),
        .supply_gain_hf_hot_mid_v_per_v(grid_point(supply_gain_hf, 4, 1)),
        .supply_gain_hf_hot_high_v_per_v(grid_point(supply_gain_hf, 4, 2)),
        .supply_pole_cold_low_hz(grid_point(supply_pole, 0, 0)),
        .supply_pole_cold_mid_hz(grid_point(supply_pole, 0, 1)),
        .supply_pole_cold_high_hz(grid_point(supply_pole, 0, 2)),
        .supply_pole_room_low_hz(grid_point(supply_pole, 1, 0)),
        .supply_pole_room_mid_hz(grid_point(supply_pole, 1, 1)),
        .supply_pole_room_high_hz(grid_point(supply_pole, 1, 2)),
        .supply_pole_mild_low_hz(grid_point(supply_pole, 2, 0)),
        .supply_pole_mild_mid_hz(grid_point(supply_pole, 2, 1)),
        .supply_pole_mild_high_hz(grid_point(supply_pole, 2, 2)),
        .supply_pole_warm_low_hz(grid_point(supply_pole, 3, 0)),
        .supply_pole_warm_mid_hz(grid_point(supply_pole, 3, 1)),
        .supply_pole_warm_high_hz(grid_point(supply_pole, 3, 2)),
        .supply_pole_hot_low_hz(grid_point(supply_pole, 4, 0)),
        .supply_pole_hot_mid_hz(grid_point(supply_pole, 4, 1)),
        .supply_pole_hot_high_hz(grid_point(supply_pole, 4, 2)),
        .vdd_min_v(vdd_min_v),
        .vdd_on_v(vdd_on_v),
        .startup_delay_low_s(startup_delay_low_s),
        .startup_delay_mid_s(startup_delay_mid_s),
        .startup_delay_high_s(startup_delay_high_s),
        .update_step_s(update_step_s)
    ) dut (
        .vdd(vdd),
        .temp(temp),
        .trim0(code[0]),
        .trim1(code[1]),
        .trim2(code[2]),
        .trim3(code[3]),
        .trim4(code[4]),
        .vref(vref),
        .settled(settled)
    );

    // the model as users run it, with its default parameters
    sylgap dut_default (
        .vdd(vdd_default),
        .temp(temp_default),
        .trim0(code_default[0]),
        .trim1(code_default[1]),
        .trim2(code_default[2]),
        .trim3(code_default[3]),
        .trim4(code_default[4]),
        .vref(vref_default),
        .settled(settled_default)
    );

    function automatic bit unknown_bit(logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    function automatic bit not_a_number(real value);
        return value != value;
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // evaluate the static equation at the nominal supply
    function automatic real vref_expected(int trim_code, real temperature_c);
        real dtemp_c;
        dtemp_c = temperature_c - temp_nominal_c;
        return (vref_code0_v + trim_step_v * trim_code)
               * (1.0 + tc1_per_c * dtemp_c + tc2_per_c2 * dtemp_c**2
                  + tc3_per_c3 * dtemp_c**3 + tc4_per_c4 * dtemp_c**4
                  + vcurve_per_c * (magnitude(temperature_c - vcurve_temp_c)
                                    - magnitude(temp_nominal_c - vcurve_temp_c)));
    endfunction

    // interpolate one quantity of the supply grid, linearly in temperature and supply and
    // held beyond the grid
    function automatic real grid_at(input int quantity, input real supply_v, input real temperature_c);
        real temps[5];
        real supplies[3];
        real along[3];
        int row;
        int column;
        real fraction;
        temps = '{temp_cold_c, temp_nominal_c, temp_mild_c, temp_warm_c, temp_hot_c};
        supplies = '{supply_low_v, supply_mid_v, supply_high_v};
        row = 0;
        while (row < 3 && temperature_c > temps[row + 1])
            row++;
        fraction = (temperature_c - temps[row]) / (temps[row + 1] - temps[row]);
        fraction = fraction < 0.0 ? 0.0 : fraction > 1.0 ? 1.0 : fraction;
        for (int index = 0; index < 3; index++)
            along[index] = grid_point(quantity, row, index)
                           + (grid_point(quantity, row + 1, index) - grid_point(quantity, row, index)) * fraction;
        column = supply_v > supplies[1] ? 1 : 0;
        fraction = (supply_v - supplies[column]) / (supplies[column + 1] - supplies[column]);
        fraction = fraction < 0.0 ? 0.0 : fraction > 1.0 ? 1.0 : fraction;
        return along[column] + (along[column + 1] - along[column]) * fraction;
    endfunction

    // integrate the line gain from the nominal supply, by the midpoint rule in fine steps
    function automatic real line_shift(input real supply_v, input real temperature_c);
        real sum;
        real width;
        sum = 0.0;
        width = (supply_v - vdd_nominal_v) / 1000.0;
        for (int index = 0; index < 1000; index++)
            sum += width * grid_at(line_gain, vdd_nominal_v + (index + 0.5) * width, temperature_c);
        return sum;
    endfunction

    // start-up delay at one supply, linear between the supplies of the grid
    function automatic real startup_delay_at(input real supply_v);
        if (supply_v <= supply_low_v)
            return startup_delay_low_s;
        if (supply_v <= supply_mid_v)
            return startup_delay_low_s + (startup_delay_mid_s - startup_delay_low_s)
                   * (supply_v - supply_low_v) / (supply_mid_v - supply_low_v);
        if (supply_v <= supply_high_v)
            return startup_delay_mid_s + (startup_delay_high_s - startup_delay_mid_s)
                   * (supply_v - supply_mid_v) / (supply_high_v - supply_mid_v);
        return startup_delay_high_s;
    endfunction

    task automatic check(input string name, input bit passed, input string detail);
        checks++;
        if (passed) begin
            $display("sylgap_tb: pass  %s: %s", name, detail);
        end else begin
            failures++;
            $display("sylgap_tb: FAIL  %s: %s", name, detail);
        end
    endtask

    // check one of the testbench's own helpers, counted apart from the model's checks
    task automatic self_check(input string name, input bit passed, input string detail);
        self_checks++;
        if (passed) begin
            $display("sylgap_tb: pass  helper %s: %s", name, detail);
        end else begin
            self_failures++;
            $display("sylgap_tb: FAIL  helper %s: %s", name, detail);
        end
    endtask

    task automatic wait_steps(input int count);
        #(count * update_step_ns);
    endtask

    // set the supply and note when the core must start, at vdd_on_v from off, and stop,
    // below vdd_min_v
    task automatic set_vdd(input real value);
        if (!core_expected && value >= vdd_on_v) begin
            crossing_ns = $realtime;
            core_expected = 1'b1;
        end
        if (core_expected && value < vdd_min_v)
            core_expected = 1'b0;
        vdd = value;
    endtask

    // ramp the supply one update step at a time
    task automatic ramp_vdd(input real target_v, input real duration_s);
        int steps;
        real start_v;
        steps = $rtoi(duration_s / update_step_s);
        start_v = vdd;
        for (int step = 1; step <= steps; step++) begin
            set_vdd(start_v + (target_v - start_v) * step / steps);
            wait_steps(1);
        end
    endtask

    // wait for settled to rise, at most twice the longest start-up delay
    task automatic wait_settled();
        int limit;
        limit = $rtoi(2.0 * startup_delay_low_s / update_step_s);
        for (int step = 0; step < limit && settled !== 1'b1; step++)
            wait_steps(1);
    endtask

    // check that settled rose one start-up delay at the present supply after the last
    // supply crossing
    task automatic check_rise(input string name);
        real delay_ns;
        real expected_ns;
        delay_ns = rise_ns - crossing_ns;
        expected_ns = startup_delay_at(vdd) / time_unit_s;
        check(name, settled === 1'b1 && delay_ns >= expected_ns - 1e-3
                    && delay_ns <= expected_ns + update_step_ns + 1e-3,
              $sformatf("settled %b, rose %.3f ns after the crossing at %.3f V, expected %.3f to %.3f ns",
                        settled, delay_ns, vdd, expected_ns, expected_ns + update_step_ns));
    endtask

    // time constant of the supply path's pole, in whole update steps
    function automatic int tau_steps(input real supply_v, input real temperature_c);
        return $rtoi(1.0 / (2.0 * pi * grid_at(supply_pole, supply_v, temperature_c)) / update_step_s + 0.5);
    endfunction

    // Step the supply by a few millivolts at one point of the grid's interior and check the
    // first move, the decay of the fast part and the DC value after it
    task automatic check_supply_step(input real supply_v, input real temperature_c);
        real step_v;
        real after_v;
        real vref_before_v;
        real dc_part_v;
        real hf_part_v;
        real first_v;
        real expected_v;
        real decay_early_v;
        real decay_late_v;
        real tau_s;
        real expected_tau_s;
        int steps;
        string where;

        temp = temperature_c;
        set_vdd(supply_v);
        wait_steps(50 * tau_steps(supply_v, temperature_c));
        vref_before_v = vref;
        step_v = 5e-3;
        after_v = supply_v + step_v;
        steps = tau_steps(after_v, temperature_c);
        expected_tau_s = 1.0 / (2.0 * pi * grid_at(supply_pole, after_v, temperature_c));
        dc_part_v = line_shift(after_v, temperature_c) - line_shift(supply_v, temperature_c);
        hf_part_v = (grid_at(supply_gain_hf, after_v, temperature_c)
                     - grid_at(line_gain, after_v, temperature_c)) * step_v;
        where = $sformatf("at %.2f V, %.1f C", supply_v, temperature_c);

        set_vdd(after_v);
        wait_steps(1);
        first_v = vref - vref_before_v;
        expected_v = dc_part_v + hf_part_v;
        check({"supply step ", where}, magnitude(first_v / expected_v - 1.0) <= first_step_tolerance,
              $sformatf("first move %.6f mV, expected %.6f mV within 2 %%", first_v * 1e3, expected_v * 1e3));

        // The model saw the step up to one update late, so each point is checked to 2 %
        // of the decaying part, while the ratio of two points gives the time constant
        // to 0.1 %.
        wait_steps(steps - 1);
        decay_early_v = vref - vref_before_v - dc_part_v;
        expected_v = hf_part_v * $exp(-steps * update_step_s / expected_tau_s);
        check({"supply decay at 1 tau ", where}, magnitude(decay_early_v / expected_v - 1.0)
                                                 <= decay_point_tolerance,
              $sformatf("%.6f mV above the DC value, expected %.6f mV within 2 %%",
                        decay_early_v * 1e3, expected_v * 1e3));
        wait_steps(2 * steps);
        decay_late_v = vref - vref_before_v - dc_part_v;
        expected_v = hf_part_v * $exp(-3 * steps * update_step_s / expected_tau_s);
        check({"supply decay at 3 tau ", where}, magnitude(decay_late_v / expected_v - 1.0)
                                                 <= decay_point_tolerance,
              $sformatf("%.6f mV above the DC value, expected %.6f mV within 2 %%",
                        decay_late_v * 1e3, expected_v * 1e3));
        tau_s = 2 * steps * update_step_s / $ln(decay_early_v / decay_late_v);
        check({"supply time constant ", where}, magnitude(tau_s / expected_tau_s - 1.0)
                                                <= decay_tau_tolerance,
              $sformatf("%.4f us, expected %.4f us within 0.1 %%", tau_s * 1e6, expected_tau_s * 1e6));
        wait_steps(17 * steps);
        check({"supply DC after 20 tau ", where},
              magnitude((vref - vref_before_v) / dc_part_v - 1.0) <= supply_dc_tolerance,
              $sformatf("%.6f mV, expected %.6f mV within 1 %%",
                        (vref - vref_before_v) * 1e3, dc_part_v * 1e3));
    endtask

    // Ramp the default model's supply from 0 V, hold it 100 us, and return the rise of
    // settled from the start of the ramp (-1 where it never rose), the final Vref and the
    // largest error of Vref from it while settled was high
    task automatic ramp_default(input real final_v, input real duration_s, output real rise_s,
                                output real vref_final_v, output real error_v);
        int steps;
        int hold;
        real start_ns;
        real high_v;
        real low_v;
        bit seen;
        steps = $rtoi(duration_s / update_step_s);
        hold = $rtoi(100e-6 / update_step_s);
        start_ns = $realtime;
        rise_s = -1.0;
        seen = 1'b0;
        for (int step = 1; step <= steps + hold; step++) begin
            vdd_default = step < steps ? final_v * step / steps : final_v;
            wait_steps(1);
            if (settled_default === 1'b1) begin
                if (rise_s < 0.0)
                    rise_s = ($realtime - start_ns) * time_unit_s;
                high_v = seen && high_v > vref_default ? high_v : vref_default;
                low_v = seen && low_v < vref_default ? low_v : vref_default;
                seen = 1'b1;
            end
        end
        vref_final_v = vref_default;
        error_v = seen ? (magnitude(high_v - vref_default) > magnitude(low_v - vref_default)
                          ? magnitude(high_v - vref_default) : magnitude(low_v - vref_default))
                       : 0.0;
        vdd_default = 0.0;
        wait_steps(2000);
    endtask

    // Ripple the default model's supply about one supply at one frequency and temperature
    // and return |vref / vdd| over whole periods
    task automatic ripple_default(input real supply_v, input real temperature_c, input real frequency_hz,
                                  input int periods, output real gain);
        int samples;
        real amplitude_v;
        real phase;
        real sum_cos;
        real sum_sin;
        real first_v;
        amplitude_v = 1e-3;
        samples = $rtoi(periods / frequency_hz / update_step_s + 0.5);
        temp_default = temperature_c;
        vdd_default = supply_v;
        wait_steps($rtoi(20e-6 / update_step_s));
        sum_cos = 0.0;
        sum_sin = 0.0;
        first_v = vref_default;
        for (int sample = 0; sample < samples; sample++) begin
            phase = 2.0 * pi * frequency_hz * sample * update_step_s;
            vdd_default = supply_v + amplitude_v * $sin(phase);
            wait_steps(1);
            sum_cos += (vref_default - first_v) * $cos(phase);
            sum_sin += (vref_default - first_v) * $sin(phase);
        end
        vdd_default = vdd_nominal_v;
        temp_default = temp_nominal_c;
        gain = 2.0 / samples / amplitude_v * $sqrt(sum_cos ** 2 + sum_sin ** 2);
    endtask

    // check the default parameters against the circuit's figures
    task automatic check_defaults();
        real rise_s;
        real vref_final_v;
        real error_v;
        real vref_by_code[32];
        real vref_room_v;
        real vref_cold_v;
        real vref_hot_v;
        real highest_v;
        real lowest_v;
        real step_v;
        real tc_ppm;
        real gain;
        real expected_db;
        real model_db;
        real finals[5];
        real durations[5];
        real circuit_settle_s[5];
        real gains[3];
        real latest_s;
        real ripple_supplies[3];
        real ripple_temperatures[3];

        // Ramp the supply from 0 V. The first four ramps are those of the circuit's start-up
        // figures, where settled must rise after the circuit enters its band, and no later
        // than half the circuit's time after the later of that entry and the end of the
        // ramp. On every ramp Vref must hold its band while settled is high.
        finals = '{3.3, 3.3, 2.3, 2.3, 3.6};
        durations = '{10e-6, 300e-6, 10e-6, 300e-6, 30e-6};
        circuit_settle_s = '{circuit_settle_3v3_10us_s, circuit_settle_3v3_300us_s,
                             circuit_settle_2v3_10us_s, circuit_settle_2v3_300us_s, 0.0};
        foreach (finals[index]) begin
            ramp_default(finals[index], durations[index], rise_s, vref_final_v, error_v);
            latest_s = (circuit_settle_s[index] > durations[index] ? circuit_settle_s[index] : durations[index])
                       + default_late_tolerance * circuit_settle_s[index];
            if (circuit_settle_s[index] > 0.0)
                check($sformatf("default start-up on a %.0f us ramp to %.1f V",
                                durations[index] * 1e6, finals[index]),
                      rise_s >= circuit_settle_s[index] && rise_s <= latest_s,
                      $sformatf("settled at %.2f us, circuit in 0.1 %% at %.2f us, allowed up to %.2f us",
                                rise_s * 1e6, circuit_settle_s[index] * 1e6, latest_s * 1e6));
            check($sformatf("default band while settled, %.0f us ramp to %.1f V",
                            durations[index] * 1e6, finals[index]),
                  rise_s > 0.0 && error_v <= settle_fraction * vref_final_v,
                  $sformatf("settled at %.2f us, worst %.4f mV from the final %.4f mV, limit 0.1 %%",
                            rise_s * 1e6, error_v * 1e3, vref_final_v * 1e3));
        end

        // read every code at 27 C and the nominal supply
        vdd_default = vdd_nominal_v;
        wait_steps($rtoi(5.0 * 100e-6 / update_step_s));
        for (int trim_code = 0; trim_code < 32; trim_code++) begin
            code_default = trim_code;
            wait_steps(1);
            vref_by_code[trim_code] = vref_default;
        end
        code_default = 5'd15;
        wait_steps(1);
        check("default Vref at code 15 and 27 C",
              magnitude(vref_by_code[15] - circuit_vref_code15_v) <= default_vref_tolerance_v,
              $sformatf("%.4f mV, circuit %.4f mV, limit %.1f mV", vref_by_code[15] * 1e3,
                        circuit_vref_code15_v * 1e3, default_vref_tolerance_v * 1e3));
        step_v = (vref_by_code[31] - vref_by_code[0]) / 31.0;
        check("default trim step",
              magnitude(step_v / circuit_trim_step_v - 1.0) <= default_step_tolerance,
              $sformatf("%.4f mV, circuit %.4f mV, limit %.0f %%", step_v * 1e3,
                        circuit_trim_step_v * 1e3, default_step_tolerance * 100.0));

        // sweep the temperature at code 15
        temp_default = 27.0;
        wait_steps(1);
        vref_room_v = vref_default;
        highest_v = vref_room_v;
        lowest_v = vref_room_v;
        for (int temperature = -40; temperature <= 125; temperature += 5) begin
            temp_default = temperature;
            wait_steps(1);
            highest_v = vref_default > highest_v ? vref_default : highest_v;
            lowest_v = vref_default < lowest_v ? vref_default : lowest_v;
            if (temperature == -40)
                vref_cold_v = vref_default;
            if (temperature == 125)
                vref_hot_v = vref_default;
        end
        temp_default = 27.0;
        wait_steps(1);
        tc_ppm = (highest_v - lowest_v) / vref_room_v / 165.0 * 1e6;
        check("default TC",
              magnitude(tc_ppm / circuit_tc_ppm - 1.0) <= default_tc_tolerance,
              $sformatf("%.3f ppm/C by the box method, circuit %.3f ppm/C, limit %.0f %%",
                        tc_ppm, circuit_tc_ppm, default_tc_tolerance * 100.0));
        check("default Vref at -40 C less 27 C",
              magnitude(vref_cold_v - vref_room_v - circuit_cold_shift_v)
              <= default_shift_tolerance * magnitude(circuit_cold_shift_v) + default_shift_floor_v,
              $sformatf("%.1f uV, circuit %.1f uV", (vref_cold_v - vref_room_v) * 1e6,
                        circuit_cold_shift_v * 1e6));
        check("default Vref at 125 C less 27 C",
              magnitude(vref_hot_v - vref_room_v - circuit_hot_shift_v)
              <= default_shift_tolerance * magnitude(circuit_hot_shift_v) + default_shift_floor_v,
              $sformatf("%.1f uV, circuit %.1f uV", (vref_hot_v - vref_room_v) * 1e6,
                        circuit_hot_shift_v * 1e6));

        // ripple the supply at 10 kHz at 3.3 V, at 2.3 V and at 125 C
        ripple_supplies = '{3.3, 2.3, 3.3};
        ripple_temperatures = '{27.0, 27.0, 125.0};
        gains = '{circuit_gain_room_mid_v_per_v, circuit_gain_room_low_v_per_v,
                  circuit_gain_hot_mid_v_per_v};
        foreach (gains[index]) begin
            ripple_default(ripple_supplies[index], ripple_temperatures[index], 10e3, 10, gain);
            model_db = -20.0 * $log10(gain);
            expected_db = -20.0 * $log10(gains[index]);
            check($sformatf("default supply rejection at 10 kHz, %.1f V, %.0f C", ripple_supplies[index],
                            ripple_temperatures[index]),
                  magnitude(model_db - expected_db) <= default_rejection_tolerance_db,
                  $sformatf("%.2f dB, circuit %.2f dB, limit %.1f dB", model_db, expected_db,
                            default_rejection_tolerance_db));
        end
    endtask

    always @(posedge settled)
        rise_ns = $realtime;

    // Watch every update from power-up on. The samples fall three quarters into each step,
    // clear of the model's updates and of the stimulus, which changes half a step in.
    initial begin
        #(0.75 * update_step_ns);
        forever begin
            if (vdd >= vdd_min_v)
                powered = 1'b1;
            if (powered) begin
                guard_samples++;
                if (unknown_bit(settled) || not_a_number(vref)) begin
                    guard_faults++;
                    if (guard_faults <= 5)
                        $display("sylgap_tb: FAIL  guard at %.2f ns: settled %b, vref %g",
                                 $realtime, settled, vref);
                end
            end
            wait_steps(1);
        end
    end

    initial begin : stimulus
        real nan_value;
        real vref_by_code[32];
        real expected_v;
        real error;
        real temperatures[4];
        real shift_temperatures[6];
        real supplies[4];
        real restarts[5];
        bit rising;

        shift_temperatures = '{-50.0, 0.0, 31.0, 37.5, 85.0, 130.0};

        // prove the x/z and NaN detectors on known values
        nan_value = $bitstoreal(64'h7ff8_0000_0000_0000);
        self_check("x/z detector", unknown_bit(1'bx) && unknown_bit(1'bz)
                                   && !unknown_bit(1'b0) && !unknown_bit(1'b1),
                   "flags x and z, passes 0 and 1");
        self_check("NaN detector", not_a_number(nan_value) && !not_a_number(0.5),
                   "flags NaN, passes 0.5");

        // hold the supply off, then below vdd_min_v
        #(0.5 * update_step_ns);
        wait_steps(100);
        check("off", settled === 1'b0 && vref == 0.0,
              $sformatf("vdd 0 V: settled %b, vref %g V", settled, vref));
        ramp_vdd(0.75 * vdd_min_v, 0.5e-6);
        wait_steps(500);
        check("below vdd_min_v", settled === 1'b0 && vref == 0.0,
              $sformatf("vdd %.3f V: settled %b, vref %g V", vdd, settled, vref));

        // rise between the two thresholds, where the core must not start
        ramp_vdd(0.5 * (vdd_min_v + vdd_on_v), 0.5e-6);
        wait_steps($rtoi(2.0 * startup_delay_low_s / update_step_s));
        check("between thresholds rising", settled === 1'b0 && vref == 0.0,
              $sformatf("vdd %.3f V: settled %b, vref %g V", vdd, settled, vref));

        // step the supply through vdd_on_v and time the start-up
        set_vdd(vdd_nominal_v);
        wait_settled();
        check_rise("start-up delay at 3.3 V");
        expected_v = vref_expected(code, temp);
        error = magnitude(vref / expected_v - 1.0);
        check("vref at settled", error <= settle_fraction * (1.0 + 1e-6),
              $sformatf("%.6f mV against %.6f mV, off by %.5f %%, limit 0.1 %%",
                        vref * 1e3, expected_v * 1e3, error * 100.0));

        // let the start-up exponential die out
        wait_steps($rtoi(5.0 * startup_delay_mid_s / update_step_s));

        // step through every code
        for (int trim_code = 0; trim_code < 32; trim_code++) begin
            code = trim_code;
            wait_steps(1);
            vref_by_code[trim_code] = vref;
        end
        check("code 0", magnitude(vref_by_code[0] - vref_code0_v) <= exact_tolerance_v,
              $sformatf("%.6f mV, expected %.6f mV", vref_by_code[0] * 1e3, vref_code0_v * 1e3));
        check("code step", magnitude(vref_by_code[22] - vref_by_code[5] - 17 * trim_step_v)
                           <= exact_tolerance_v,
              $sformatf("code 5 to 22 moves %.6f mV, expected %.6f mV",
                        (vref_by_code[22] - vref_by_code[5]) * 1e3, 17 * trim_step_v * 1e3));
        check("code span", magnitude(vref_by_code[31] - vref_by_code[0] - 31 * trim_step_v)
                           <= exact_tolerance_v,
              $sformatf("code 0 to 31 moves %.6f mV, expected %.6f mV",
                        (vref_by_code[31] - vref_by_code[0]) * 1e3, 31 * trim_step_v * 1e3));
        rising = 1'b1;
        for (int trim_code = 1; trim_code < 32; trim_code++)
            rising &= vref_by_code[trim_code] > vref_by_code[trim_code - 1];
        check("monotonic", rising, "vref rises with every code from 0 to 31");

        // sweep the temperature at code 15
        code = 5'd15;
        temperatures[0] = -40.0;
        temperatures[1] = 0.0;
        temperatures[2] = 85.0;
        temperatures[3] = 125.0;
        foreach (temperatures[index]) begin
            temp = temperatures[index];
            wait_steps(1);
            expected_v = vref_expected(code, temp);
            check($sformatf("temperature %.0f C", temp),
                  magnitude(vref - expected_v) <= exact_tolerance_v,
                  $sformatf("%.6f mV, expected %.6f mV", vref * 1e3, expected_v * 1e3));
        end
        temp = temp_nominal_c;

        // Hold each supply at each temperature and compare Vref with the static curve plus
        // the integral of the interpolated line gain, on every segment of the grid and
        // beyond its ends.
        supplies[0] = 2.1;
        supplies[1] = 2.8;
        supplies[2] = 3.45;
        supplies[3] = 3.8;
        foreach (shift_temperatures[index]) begin
            temp = shift_temperatures[index];
            foreach (supplies[point]) begin
                set_vdd(supplies[point]);
                wait_steps(25 * tau_steps(supply_low_v, temp_cold_c));
                expected_v = vref_expected(code, temp) + line_shift(supplies[point], temp);
                check($sformatf("supply shift at %.2f V, %.1f C", supplies[point], temp),
                      magnitude(vref - expected_v) <= exact_tolerance_v,
                      $sformatf("%.9f mV, expected %.9f mV", vref * 1e3, expected_v * 1e3));
            end
        end

        // step the supply at a point between the upper supplies and the upper temperatures,
        // and at one between the lower ones
        check_supply_step(3.45, 85.0);
        check_supply_step(2.8, 0.0);
        temp = temp_nominal_c;

        // dip the supply between the thresholds, where the running core must hold
        set_vdd(vdd_nominal_v);
        wait_steps(50 * tau_steps(supply_low_v, temp_cold_c));
        set_vdd(0.5 * (vdd_min_v + vdd_on_v));
        wait_steps(20 * tau_steps(supply_low_v, temp_cold_c));
        check("between thresholds falling", settled === 1'b1 && vref > 0.0,
              $sformatf("vdd %.3f V: settled %b, vref %g V", vdd, settled, vref));

        // dip the supply below vdd_min_v and restart at supplies on every segment of the
        // start-up delay and beyond its ends
        restarts[0] = vdd_nominal_v;
        restarts[1] = 2.25;
        restarts[2] = 2.8;
        restarts[3] = 3.45;
        restarts[4] = 3.8;
        foreach (restarts[index]) begin
            set_vdd(0.5 * vdd_min_v);
            wait_steps(1);
            if (index == 0)
                check("dip", settled === 1'b0 && vref == 0.0,
                      $sformatf("vdd %.3f V: settled %b, vref %g V", vdd, settled, vref));
            wait_steps(200);
            set_vdd(restarts[index]);
            wait_settled();
            check_rise($sformatf("restart delay at %.2f V", restarts[index]));
        end
        set_vdd(vdd_nominal_v);
        wait_steps(50 * tau_steps(supply_low_v, temp_cold_c));

        // make one trim pin unknown, then known again
        code[2] = 1'bx;
        wait_steps(1);
        check("unknown trim", settled === 1'b0 && vref == 0.0,
              $sformatf("code %b: settled %b, vref %g V", code, settled, vref));
        code = 5'd15;
        crossing_ns = $realtime;
        wait_settled();
        check_rise("known trim delay");

        // sum up the guard
        check("guard", guard_faults == 0 && guard_samples > 0,
              $sformatf("%0d updates from power-up on, %0d with settled x/z or vref NaN",
                        guard_samples, guard_faults));

        // run the model with its defaults against the circuit
        check_defaults();

        if (self_failures > 0)
            $fatal(1, "sylgap_tb: %0d of %0d helper checks failed", self_failures, self_checks);
        if (failures > 0)
            $fatal(1, "sylgap_tb: %0d of %0d model checks failed", failures, checks);
        $display("sylgap_tb: PASS, all %0d model checks and %0d helper checks", checks, self_checks);
        $finish;
    end

endmodule
