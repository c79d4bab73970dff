// sylgap real-number model
`timescale 1ns/1ps

module sylgap #(
    // The fit of the model bench gives these values for one corner. The defaults are
    // those of the typical corner, rounded.
    parameter real vdd_nominal_v = 3.3,
    parameter real temp_nominal_c = 27.0,
    parameter real vref_code0_v = 0.4708,
    parameter real trim_step_v = 0.00195,
    parameter real tc1_per_c = -3.6e-6,
    parameter real tc2_per_c2 = -2.9e-7,
    parameter real tc3_per_c3 = 2.4e-10,
    parameter real tc4_per_c4 = 1.1e-11,
    parameter real vcurve_per_c = 1.8e-5,
    parameter real vcurve_temp_c = 28.0,
    parameter real line_sensitivity_v_per_v = 1.1e-5,
    parameter real supply_gain_hf_v_per_v = 0.092,
    parameter real supply_pole_hz = 0.91e6,
    parameter real vdd_min_v = 1.3,
    parameter real vdd_on_v = 1.58,
    parameter real startup_delay_s = 29e-6,
    parameter real update_step_s = 10e-9
) (
    input real vdd,
    input real temp,
    input logic trim0,
    input logic trim1,
    input logic trim2,
    input logic trim3,
    input logic trim4,
    output real vref = 0.0,
    output logic settled = 1'b0
);

    // convert times to units of the timescale
    localparam real time_unit_s = 1e-9;
    localparam real update_step_ns = update_step_s / time_unit_s;
    localparam real startup_delay_ns = startup_delay_s / time_unit_s;

    // derive the start-up and supply-path constants
    localparam real pi = 3.14159265358979323846;
    localparam real startup_tau_s = startup_delay_s / $ln(1000.0);
    localparam real supply_pole_rad_per_s = 2.0 * pi * supply_pole_hz;
    localparam real lowpass_weight = 1.0 - $exp(-supply_pole_rad_per_s * update_step_s);

    // The V-curve cell's inverted V leaves a vertex in Vref against temperature.
    function automatic real abs_c(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    logic [4:0] code;
    logic code_unknown = 1'b0;
    logic core_on = 1'b0;
    logic lowpass_started = 1'b0;
    real on_time_ns;
    real elapsed_s;
    real dtemp_c;
    real vdd_lowpass_v;
    real vref_static_v;
    real vref_supply_v;
    real vref_target_v;

    // Make the first update one step after time 0, so that every input already holds
    // its time-0 value and no race with the testbench's initial blocks is possible.
    always begin
        #(update_step_ns);

        // read the trim code and report an unknown one once
        code = {trim4, trim3, trim2, trim1, trim0};
        if ($isunknown(code) && !code_unknown)
            $warning("sylgap: trim code %b holds x or z, vref and settled are held at 0", code);
        code_unknown = $isunknown(code);

        // start the low-pass at the first supply seen
        if (!lowpass_started)
            vdd_lowpass_v = vdd;
        lowpass_started = 1'b1;

        // evaluate the trimmed reference at temperature
        dtemp_c = temp - temp_nominal_c;
        vref_static_v = (vref_code0_v + trim_step_v * code)
                        * (1.0 + tc1_per_c * dtemp_c + tc2_per_c2 * dtemp_c**2
                           + tc3_per_c3 * dtemp_c**3 + tc4_per_c4 * dtemp_c**4
                           + vcurve_per_c * (abs_c(temp - vcurve_temp_c)
                                             - abs_c(temp_nominal_c - vcurve_temp_c)));

        // add the supply path
        vref_supply_v = line_sensitivity_v_per_v * (vdd - vdd_nominal_v)
                        + (supply_gain_hf_v_per_v - line_sensitivity_v_per_v)
                          * (vdd - vdd_lowpass_v);
        vref_target_v = vref_static_v + vref_supply_v;

        // The core starts once the supply reaches vdd_on_v and runs down to vdd_min_v.
        // An unknown trim code stops it like a low supply, so that settled never stays
        // high over a vref that jumps when the code becomes known again.
        if (!code_unknown && (vdd >= vdd_on_v || (core_on && vdd >= vdd_min_v))) begin
            if (!core_on)
                on_time_ns = $realtime;
            core_on = 1'b1;
        end else begin
            core_on = 1'b0;
        end

        // ramp vref from turn-on and flag it settled after the delay
        if (core_on) begin
            elapsed_s = ($realtime - on_time_ns) * time_unit_s;
            vref = vref_target_v * (1.0 - $exp(-elapsed_s / startup_tau_s));
            // allow half a picosecond, because the delay in ns need not be exact in binary
            settled = $realtime - on_time_ns >= startup_delay_ns - 0.5e-3;
        end else begin
            vref = 0.0;
            settled = 1'b0;
        end

        // advance the supply low-pass by one step
        vdd_lowpass_v = vdd_lowpass_v + lowpass_weight * (vdd - vdd_lowpass_v);
    end

endmodule
