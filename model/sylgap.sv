// sylgap real-number model
`timescale 1ns/1ps

module sylgap #(
    // The model bench fits these values at one corner. The defaults are those of the
    // typical corner.
    parameter real vdd_nominal_v = 3.3,
    parameter real temp_nominal_c = 27.0,
    parameter real vref_code0_v = 0.471241,
    parameter real trim_step_v = 0.0019507,
    parameter real tc1_per_c = 2.99146e-06,
    parameter real tc2_per_c2 = -2.87376e-07,
    parameter real tc3_per_c3 = 1.96808e-10,
    parameter real tc4_per_c4 = 1.07821e-11,
    parameter real vcurve_per_c = 1.85143e-05,
    parameter real vcurve_temp_c = 40.5,

    // supply path on a grid of three supplies and five temperatures, the second of which
    // is temp_nominal_c, and the third and fourth of which lie at the step of the supply
    // gain, which rises with the supply from about 30 to 39 C
    parameter real supply_low_v = 2.3,
    parameter real supply_mid_v = 3.3,
    parameter real supply_high_v = 3.6,
    parameter real temp_cold_c = -40.0,
    parameter real temp_mild_c = 45.0,
    parameter real temp_warm_c = 60.0,
    parameter real temp_hot_c = 125.0,
    parameter real line_gain_cold_low_v_per_v = 0.000126393,
    parameter real line_gain_cold_mid_v_per_v = 8.73913e-05,
    parameter real line_gain_cold_high_v_per_v = 0.000175194,
    parameter real line_gain_room_low_v_per_v = 0.000159106,
    parameter real line_gain_room_mid_v_per_v = 9.29838e-05,
    parameter real line_gain_room_high_v_per_v = 0.000145872,
    parameter real line_gain_mild_low_v_per_v = 0.000168447,
    parameter real line_gain_mild_mid_v_per_v = 9.51751e-05,
    parameter real line_gain_mild_high_v_per_v = 0.000138528,
    parameter real line_gain_warm_low_v_per_v = 0.000176197,
    parameter real line_gain_warm_mid_v_per_v = 9.72478e-05,
    parameter real line_gain_warm_high_v_per_v = 0.000132789,
    parameter real line_gain_hot_low_v_per_v = 0.000215543,
    parameter real line_gain_hot_mid_v_per_v = 0.00011124,
    parameter real line_gain_hot_high_v_per_v = 0.000115813,
    parameter real supply_gain_hf_cold_low_v_per_v = 0.0489063,
    parameter real supply_gain_hf_cold_mid_v_per_v = 0.0467041,
    parameter real supply_gain_hf_cold_high_v_per_v = 0.0461842,
    parameter real supply_gain_hf_room_low_v_per_v = 0.0488133,
    parameter real supply_gain_hf_room_mid_v_per_v = 0.0468556,
    parameter real supply_gain_hf_room_high_v_per_v = 0.0463534,
    parameter real supply_gain_hf_mild_low_v_per_v = 0.0476544,
    parameter real supply_gain_hf_mild_mid_v_per_v = 0.0458081,
    parameter real supply_gain_hf_mild_high_v_per_v = 0.0453187,
    parameter real supply_gain_hf_warm_low_v_per_v = 0.062604,
    parameter real supply_gain_hf_warm_mid_v_per_v = 0.0569068,
    parameter real supply_gain_hf_warm_high_v_per_v = 0.0545972,
    parameter real supply_gain_hf_hot_low_v_per_v = 0.0691655,
    parameter real supply_gain_hf_hot_mid_v_per_v = 0.0680218,
    parameter real supply_gain_hf_hot_high_v_per_v = 0.0676732,
    parameter real supply_pole_cold_low_hz = 576186.0,
    parameter real supply_pole_cold_mid_hz = 601780.0,
    parameter real supply_pole_cold_high_hz = 556625.0,
    parameter real supply_pole_room_low_hz = 585885.0,
    parameter real supply_pole_room_mid_hz = 607610.0,
    parameter real supply_pole_room_high_hz = 557828.0,
    parameter real supply_pole_mild_low_hz = 570739.0,
    parameter real supply_pole_mild_mid_hz = 591391.0,
    parameter real supply_pole_mild_high_hz = 541611.0,
    parameter real supply_pole_warm_low_hz = 507429.0,
    parameter real supply_pole_warm_mid_hz = 478630.0,
    parameter real supply_pole_warm_high_hz = 436014.0,
    parameter real supply_pole_hot_low_hz = 550095.0,
    parameter real supply_pole_hot_mid_hz = 556785.0,
    parameter real supply_pole_hot_high_hz = 521645.0,

    // start-up
    parameter real vdd_min_v = 1.5,
    parameter real vdd_on_v = 1.76,
    parameter real startup_delay_low_s = 4.74278e-05,
    parameter real startup_delay_mid_s = 2.93092e-05,
    parameter real startup_delay_high_s = 2.67384e-05,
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

    // Vref is within 0.05 % of its value once the start-up is complete.
    localparam real pi = 3.14159265358979323846;
    localparam real startup_time_constants = $ln(2000.0);

    // Settled waits while the supply's fast path moves Vref by more than a quarter of the
    // 0.1 % band, as it does during a fast supply ramp.
    localparam real transient_fraction = 0.25e-3;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // interpolate linearly from (x0, y0) to (x1, y1), held beyond both ends
    function automatic real between(input real x, input real x0, input real y0,
                                    input real x1, input real y1);
        if (x <= x0)
            return y0;
        if (x >= x1)
            return y1;
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    function automatic real over_supply(input real supply_v, input real low, input real mid,
                                        input real high);
        if (supply_v <= supply_mid_v)
            return between(supply_v, supply_low_v, low, supply_mid_v, mid);
        return between(supply_v, supply_mid_v, mid, supply_high_v, high);
    endfunction

    function automatic real over_temp(input real temperature_c, input real cold, input real room,
                                      input real mild, input real warm, input real hot);
        if (temperature_c <= temp_nominal_c)
            return between(temperature_c, temp_cold_c, cold, temp_nominal_c, room);
        if (temperature_c <= temp_mild_c)
            return between(temperature_c, temp_nominal_c, room, temp_mild_c, mild);
        if (temperature_c <= temp_warm_c)
            return between(temperature_c, temp_mild_c, mild, temp_warm_c, warm);
        return between(temperature_c, temp_warm_c, warm, temp_hot_c, hot);
    endfunction

    // Integrate the line gain, which runs linearly between the supplies of the grid, from
    // supply_low_v to the given supply
    function automatic real line_integral(input real supply_v, input real low, input real mid,
                                          input real high);
        real edge_v;
        if (supply_v <= supply_low_v)
            return low * (supply_v - supply_low_v);
        if (supply_v <= supply_mid_v)
            return (low + over_supply(supply_v, low, mid, high)) / 2.0 * (supply_v - supply_low_v);
        edge_v = supply_v < supply_high_v ? supply_v : supply_high_v;
        return (low + mid) / 2.0 * (supply_mid_v - supply_low_v)
               + (mid + over_supply(edge_v, low, mid, high)) / 2.0 * (edge_v - supply_mid_v)
               + high * (supply_v - edge_v);
    endfunction

    logic [4:0] code;
    logic code_unknown = 1'b0;
    logic core_on = 1'b0;
    logic lowpass_started = 1'b0;
    real progress;
    real dtemp_c;
    logic looked_up = 1'b0;
    real temp_seen_c;
    logic [4:0] code_seen;
    real line_low;
    real line_mid;
    real line_high;
    real line_nominal_v;
    real hf_low;
    real hf_mid;
    real hf_high;
    real pole_low;
    real pole_mid;
    real pole_high;
    real pole_seen_hz = -1.0;
    real gain_hf;
    real pole_hz;
    real lowpass_weight;
    real vdd_lowpass_v;
    real vdd_lowpass_next_v;
    real vref_static_v;
    real vref_line_v;
    real vref_fast_v;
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

        // Evaluate the trimmed reference and look up the supply grid at this temperature
        // only when the temperature or the code moves, because the grid costs more than
        // the rest of an update.
        if (!looked_up || temp != temp_seen_c || code !== code_seen) begin
            dtemp_c = temp - temp_nominal_c;
            vref_static_v = (vref_code0_v + trim_step_v * code)
                            * (1.0 + tc1_per_c * dtemp_c + tc2_per_c2 * dtemp_c**2
                               + tc3_per_c3 * dtemp_c**3 + tc4_per_c4 * dtemp_c**4
                               + vcurve_per_c * (magnitude(temp - vcurve_temp_c)
                                                 - magnitude(temp_nominal_c - vcurve_temp_c)));
            line_low = over_temp(temp, line_gain_cold_low_v_per_v, line_gain_room_low_v_per_v,
                                 line_gain_mild_low_v_per_v, line_gain_warm_low_v_per_v,
                                 line_gain_hot_low_v_per_v);
            line_mid = over_temp(temp, line_gain_cold_mid_v_per_v, line_gain_room_mid_v_per_v,
                                 line_gain_mild_mid_v_per_v, line_gain_warm_mid_v_per_v,
                                 line_gain_hot_mid_v_per_v);
            line_high = over_temp(temp, line_gain_cold_high_v_per_v, line_gain_room_high_v_per_v,
                                  line_gain_mild_high_v_per_v, line_gain_warm_high_v_per_v,
                                  line_gain_hot_high_v_per_v);
            hf_low = over_temp(temp, supply_gain_hf_cold_low_v_per_v, supply_gain_hf_room_low_v_per_v,
                               supply_gain_hf_mild_low_v_per_v, supply_gain_hf_warm_low_v_per_v,
                               supply_gain_hf_hot_low_v_per_v);
            hf_mid = over_temp(temp, supply_gain_hf_cold_mid_v_per_v, supply_gain_hf_room_mid_v_per_v,
                               supply_gain_hf_mild_mid_v_per_v, supply_gain_hf_warm_mid_v_per_v,
                               supply_gain_hf_hot_mid_v_per_v);
            hf_high = over_temp(temp, supply_gain_hf_cold_high_v_per_v, supply_gain_hf_room_high_v_per_v,
                                supply_gain_hf_mild_high_v_per_v, supply_gain_hf_warm_high_v_per_v,
                                supply_gain_hf_hot_high_v_per_v);
            pole_low = over_temp(temp, supply_pole_cold_low_hz, supply_pole_room_low_hz,
                                 supply_pole_mild_low_hz, supply_pole_warm_low_hz,
                                 supply_pole_hot_low_hz);
            pole_mid = over_temp(temp, supply_pole_cold_mid_hz, supply_pole_room_mid_hz,
                                 supply_pole_mild_mid_hz, supply_pole_warm_mid_hz,
                                 supply_pole_hot_mid_hz);
            pole_high = over_temp(temp, supply_pole_cold_high_hz, supply_pole_room_high_hz,
                                  supply_pole_mild_high_hz, supply_pole_warm_high_hz,
                                  supply_pole_hot_high_hz);
            line_nominal_v = line_integral(vdd_nominal_v, line_low, line_mid, line_high);
            temp_seen_c = temp;
            code_seen = code;
            looked_up = 1'b1;
        end

        // interpolate the supply path at this supply
        gain_hf = over_supply(vdd, hf_low, hf_mid, hf_high);
        pole_hz = over_supply(vdd, pole_low, pole_mid, pole_high);
        if (pole_hz != pole_seen_hz)
            lowpass_weight = 1.0 - $exp(-2.0 * pi * pole_hz * update_step_s);
        pole_seen_hz = pole_hz;

        // Add the supply path. The fast part takes the supply less the mean of the
        // low-pass before and after this step, which keeps the sampled high-pass within
        // a small fraction of a dB of its continuous form up to the pole.
        vdd_lowpass_next_v = vdd_lowpass_v + lowpass_weight * (vdd - vdd_lowpass_v);
        vref_line_v = line_integral(vdd, line_low, line_mid, line_high) - line_nominal_v;
        vref_fast_v = (gain_hf - over_supply(vdd, line_low, line_mid, line_high))
                      * (vdd - 0.5 * (vdd_lowpass_v + vdd_lowpass_next_v));
        vref_target_v = vref_static_v + vref_line_v + vref_fast_v;

        // The core starts once the supply reaches vdd_on_v and runs down to vdd_min_v.
        // An unknown trim code stops it like a low supply, so that settled never stays
        // high over a vref that jumps when the code becomes known again.
        if (!code_unknown && (vdd >= vdd_on_v || (core_on && vdd >= vdd_min_v))) begin
            if (!core_on)
                progress = 0.0;
            core_on = 1'b1;
        end else begin
            core_on = 1'b0;
        end

        // Flag Vref settled once the start-up is complete and the supply's fast path is
        // quiet, then advance the start-up by one step of its delay at this supply, so that
        // it completes sooner at a higher supply.
        if (core_on) begin
            vref = vref_target_v * (1.0 - $exp(-progress * startup_time_constants));
            // allow for rounding in the sum of the steps
            settled = progress >= 1.0 - 1e-9
                      && magnitude(vref_fast_v) <= transient_fraction * magnitude(vref_static_v);
            progress += update_step_s / over_supply(vdd, startup_delay_low_s, startup_delay_mid_s,
                                                    startup_delay_high_s);
        end else begin
            vref = 0.0;
            settled = 1'b0;
        end

        // advance the supply low-pass by one step
        vdd_lowpass_v = vdd_lowpass_next_v;
    end

endmodule
