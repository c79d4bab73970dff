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
    localparam real line_sensitivity_v_per_v = 1e-3;
    localparam real supply_gain_hf_v_per_v = 0.05;
    localparam real supply_pole_hz = 200e3;
    localparam real vdd_min_v = 2.0;
    localparam real vdd_on_v = 2.2;
    localparam real startup_delay_s = 20e-6;
    localparam real update_step_s = 10e-9;

    // convert to the timescale and derive the supply time constant
    localparam real time_unit_s = 1e-9;
    localparam real update_step_ns = update_step_s / time_unit_s;
    localparam real startup_delay_ns = startup_delay_s / time_unit_s;
    localparam real pi = 3.14159265358979323846;
    localparam real supply_tau_s = 1.0 / (2.0 * pi * supply_pole_hz);
    localparam int supply_tau_steps = $rtoi(supply_tau_s / update_step_s + 0.5);

    // set the tolerances
    localparam real exact_tolerance_v = 1e-9;
    localparam real settle_fraction = 1e-3;
    localparam real line_tolerance = 1e-4;
    localparam real first_step_tolerance = 0.02;
    localparam real decay_point_tolerance = 0.02;
    localparam real decay_tau_tolerance = 1e-3;
    localparam real supply_dc_tolerance = 0.01;

    real vdd = 0.0;
    real temp = temp_nominal_c;
    logic [4:0] code = 5'd15;
    real vref;
    logic settled;

    int checks = 0;
    int failures = 0;
    real crossing_ns = -1.0;
    bit core_expected = 1'b0;
    real rise_ns = -1.0;
    logic powered = 1'b0;
    int guard_samples = 0;
    int guard_faults = 0;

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
        .line_sensitivity_v_per_v(line_sensitivity_v_per_v),
        .supply_gain_hf_v_per_v(supply_gain_hf_v_per_v),
        .supply_pole_hz(supply_pole_hz),
        .vdd_min_v(vdd_min_v),
        .vdd_on_v(vdd_on_v),
        .startup_delay_s(startup_delay_s),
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

    task automatic check(input string name, input bit passed, input string detail);
        checks++;
        if (passed) begin
            $display("sylgap_tb: pass  %s: %s", name, detail);
        end else begin
            failures++;
            $display("sylgap_tb: FAIL  %s: %s", name, detail);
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

    // wait for settled to rise, at most twice the start-up delay
    task automatic wait_settled();
        int limit;
        limit = $rtoi(2.0 * startup_delay_ns / update_step_ns);
        for (int step = 0; step < limit && settled !== 1'b1; step++)
            wait_steps(1);
    endtask

    // check that settled rose one start-up delay after the last supply crossing
    task automatic check_rise(input string name);
        real delay_ns;
        delay_ns = rise_ns - crossing_ns;
        check(name, settled === 1'b1 && delay_ns >= startup_delay_ns - 1e-3
                    && delay_ns <= startup_delay_ns + update_step_ns + 1e-3,
              $sformatf("settled %b, rose %.3f ns after the crossing, expected %.3f to %.3f ns",
                        settled, delay_ns, startup_delay_ns, startup_delay_ns + update_step_ns));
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
        real vref_low_v;
        real vref_high_v;
        real slope;
        real vref_before_v;
        real step_v;
        real hf_part_v;
        real first_v;
        real decay_early_v;
        real decay_late_v;
        real tau_s;
        real temperatures[4];
        bit rising;

        // prove the x/z and NaN detectors on known values
        nan_value = $bitstoreal(64'h7ff8_0000_0000_0000);
        check("x/z detector", unknown_bit(1'bx) && unknown_bit(1'bz)
                              && !unknown_bit(1'b0) && !unknown_bit(1'b1),
              "flags x and z, passes 0 and 1");
        check("NaN detector", not_a_number(nan_value) && !not_a_number(0.5),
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
        wait_steps($rtoi(2.0 * startup_delay_ns / update_step_ns));
        check("between thresholds rising", settled === 1'b0 && vref == 0.0,
              $sformatf("vdd %.3f V: settled %b, vref %g V", vdd, settled, vref));

        // ramp through vdd_on_v and time the start-up
        ramp_vdd(vdd_nominal_v, 0.5e-6);
        wait_settled();
        check_rise("start-up delay");
        expected_v = vref_expected(code, temp);
        error = magnitude(vref / expected_v - 1.0);
        check("vref at settled", error <= settle_fraction * (1.0 + 1e-6),
              $sformatf("%.6f mV against %.6f mV, off by %.5f %%, limit 0.1 %%",
                        vref * 1e3, expected_v * 1e3, error * 100.0));

        // let the start-up exponential die out
        wait_steps($rtoi(5.0 * startup_delay_ns / update_step_ns));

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

        // settle at a low and a high supply
        set_vdd(2.5);
        wait_steps(50 * supply_tau_steps);
        vref_low_v = vref;
        set_vdd(3.6);
        wait_steps(50 * supply_tau_steps);
        vref_high_v = vref;
        slope = (vref_high_v - vref_low_v) / (3.6 - 2.5);
        check("line sensitivity",
              magnitude(slope / line_sensitivity_v_per_v - 1.0) <= line_tolerance,
              $sformatf("%.6f mV/V from 2.5 to 3.6 V, expected %.6f mV/V",
                        slope * 1e3, line_sensitivity_v_per_v * 1e3));

        // step the supply by 50 mV from nominal
        set_vdd(vdd_nominal_v);
        wait_steps(50 * supply_tau_steps);
        vref_before_v = vref;
        step_v = 0.05;
        hf_part_v = (supply_gain_hf_v_per_v - line_sensitivity_v_per_v) * step_v;
        set_vdd(vdd_nominal_v + step_v);
        wait_steps(1);
        first_v = vref - vref_before_v;
        check("supply step", magnitude(first_v / (supply_gain_hf_v_per_v * step_v) - 1.0)
                             <= first_step_tolerance,
              $sformatf("first move %.6f mV, expected %.6f mV within 2 %%",
                        first_v * 1e3, supply_gain_hf_v_per_v * step_v * 1e3));

        // The model saw the step up to one update late, so each point is checked to 2 %
        // of the decaying part, while the ratio of two points gives the time constant
        // to 0.1 %.
        wait_steps(supply_tau_steps - 1);
        decay_early_v = vref - vref_before_v - line_sensitivity_v_per_v * step_v;
        expected_v = hf_part_v * $exp(-supply_tau_steps * update_step_s / supply_tau_s);
        check("supply decay at 1 tau", magnitude(decay_early_v / expected_v - 1.0)
                                       <= decay_point_tolerance,
              $sformatf("%.6f mV above the DC value, expected %.6f mV within 2 %%",
                        decay_early_v * 1e3, expected_v * 1e3));
        wait_steps(2 * supply_tau_steps);
        decay_late_v = vref - vref_before_v - line_sensitivity_v_per_v * step_v;
        expected_v = hf_part_v * $exp(-3 * supply_tau_steps * update_step_s / supply_tau_s);
        check("supply decay at 3 tau", magnitude(decay_late_v / expected_v - 1.0)
                                       <= decay_point_tolerance,
              $sformatf("%.6f mV above the DC value, expected %.6f mV within 2 %%",
                        decay_late_v * 1e3, expected_v * 1e3));
        tau_s = 2 * supply_tau_steps * update_step_s / $ln(decay_early_v / decay_late_v);
        check("supply time constant", magnitude(tau_s / supply_tau_s - 1.0)
                                      <= decay_tau_tolerance,
              $sformatf("%.4f us, expected %.4f us within 0.1 %%",
                        tau_s * 1e6, supply_tau_s * 1e6));
        wait_steps(17 * supply_tau_steps);
        expected_v = line_sensitivity_v_per_v * step_v;
        check("supply DC after 20 tau",
              magnitude((vref - vref_before_v) / expected_v - 1.0) <= supply_dc_tolerance,
              $sformatf("%.6f mV, expected %.6f mV within 1 %%",
                        (vref - vref_before_v) * 1e3, expected_v * 1e3));

        // dip the supply between the thresholds, where the running core must hold
        set_vdd(0.5 * (vdd_min_v + vdd_on_v));
        wait_steps(200);
        check("between thresholds falling", settled === 1'b1 && vref > 0.0,
              $sformatf("vdd %.3f V: settled %b, vref %g V", vdd, settled, vref));
        set_vdd(vdd_nominal_v);
        wait_steps($rtoi(20.0 * supply_tau_s / update_step_s));

        // dip the supply below vdd_min_v and restart
        set_vdd(0.5 * vdd_min_v);
        wait_steps(1);
        check("dip", settled === 1'b0 && vref == 0.0,
              $sformatf("vdd %.3f V: settled %b, vref %g V", vdd, settled, vref));
        wait_steps(200);
        set_vdd(vdd_nominal_v);
        wait_settled();
        check_rise("restart delay");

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

        if (failures > 0)
            $fatal(1, "sylgap_tb: %0d of %0d checks failed", failures, checks);
        $display("sylgap_tb: PASS, all %0d checks", checks);
        $finish;
    end

endmodule
