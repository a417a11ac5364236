`timescale 1ns/1ps

// Real-number model of the REMBAR reference for logic simulation. Every 100 ns it
// moves the rail and Vref toward their settled values at the present battery,
// temperature and load, and steps the start-up sequence: bias, soft start of the
// rail, Vref rising, the detector's threshold and delay, the hand-over, and ready
// once the rail is in regulation. Its numbers are fitted per corner from the
// transistors and read from the file named by +rembar_params=PATH.
module rembar_model (
    input  real  vbat,
    input  real  dvdd,
    input  real  vss,
    input  logic pd,
    output logic ready,
    output real  vref
);

    // Set or read by a bench
    real temperature = 27.0;
    real load = 0.0;
    real vreg = 0.0;
    real supply_current = 0.0;

    localparam real step_ns = 100.0;
    localparam real step = step_ns * 1e-9;
    localparam int parameter_count = 36;

    // Parameter file
    string names [0:parameter_count-1] = '{
        "vref_c0", "vref_c1", "vref_c2", "vref_c3", "vref_c4",
        "vref_rail", "vref_battery", "vref_load", "rail_reference", "battery_reference",
        "rail_ratio", "rail_line", "rail_dropout",
        "battery_start", "bias_delay", "soft_slope", "core_rail_min", "vref_tau",
        "detector_threshold", "detector_delay", "ready_delay",
        "battery_ratio", "rail_good_ratio", "rail_lost",
        "current_off", "current_start", "current_ready",
        "line_dc", "psrr_zero1_hz", "psrr_pole1_hz", "psrr_zero2_hz", "psrr_pole2_hz",
        "rail_decay_tau", "vref_decay_tau", "dvdd_present", "vref_offset"
    };
    real values [0:parameter_count-1];
    bit found [0:parameter_count-1];

    function automatic real value_of(input string name);
        foreach (names[index])
            if (names[index] == name)
                return values[index];
        $fatal(1, "rembar_model: no parameter %s", name);
        return 0.0;
    endfunction

    task automatic read_parameters;
        string path, line, name, rest;
        int handle, count, number, index;
        real value;
        if (!$value$plusargs("rembar_params=%s", path))
            $fatal(1, "rembar_model: give the parameter file with +rembar_params=PATH");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "rembar_model: cannot open the parameter file %s", path);
        number = 0;
        while ($fgets(line, handle)) begin
            number++;
            for (int at = 0; at < line.len(); at++)
                if (line[at] == "#") begin
                    line = line.substr(0, at - 1);
                    break;
                end
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count <= 0)
                continue;
            if (count != 2)
                $fatal(1, "rembar_model: %s line %0d: '%s' is not a name and a number", path, number, line);
            index = -1;
            foreach (names[candidate])
                if (names[candidate] == name)
                    index = candidate;
            if (index < 0)
                $fatal(1, "rembar_model: %s line %0d: unknown parameter %s", path, number, name);
            values[index] = value;
            found[index] = 1;
        end
        $fclose(handle);
        foreach (names[index])
            if (!found[index])
                $fatal(1, "rembar_model: %s gives no value for %s", path, names[index]);
    endtask

    // Fitted values
    real vref_c0, vref_c1, vref_c2, vref_c3, vref_c4;
    real vref_rail, vref_battery, vref_load, rail_reference, battery_reference, vref_offset;
    real rail_ratio, rail_line, rail_dropout;
    real battery_start, bias_delay, soft_slope, core_rail_min, vref_tau;
    real detector_threshold, detector_delay, ready_delay;
    real battery_ratio, rail_good_ratio, rail_lost;
    real current_off, current_start, current_ready;
    real line_dc, psrr_zero1_hz, psrr_pole1_hz, psrr_zero2_hz, psrr_pole2_hz;
    real rail_decay_tau, vref_decay_tau, dvdd_present;

    // State
    real core = 0.0;
    real soft_level = 0.0;
    real first_low = 0.0;
    real second_low = 0.0;
    real running_time = 0.0;
    real armed_time = 0.0;
    real regulated_time = 0.0;
    bit running = 0;
    bit handover = 0;
    bit settled_ready = 0;
    bit loaded = 0;

    initial begin
        ready = 1'b0;
        vref = 0.0;
        if ($value$plusargs("rembar_temp=%f", temperature)) ;
        if ($value$plusargs("rembar_load=%f", load)) ;
        read_parameters();
        vref_c0 = value_of("vref_c0");
        vref_c1 = value_of("vref_c1");
        vref_c2 = value_of("vref_c2");
        vref_c3 = value_of("vref_c3");
        vref_c4 = value_of("vref_c4");
        vref_rail = value_of("vref_rail");
        vref_battery = value_of("vref_battery");
        vref_load = value_of("vref_load");
        vref_offset = value_of("vref_offset");
        rail_reference = value_of("rail_reference");
        battery_reference = value_of("battery_reference");
        rail_ratio = value_of("rail_ratio");
        rail_line = value_of("rail_line");
        rail_dropout = value_of("rail_dropout");
        battery_start = value_of("battery_start");
        bias_delay = value_of("bias_delay");
        soft_slope = value_of("soft_slope");
        core_rail_min = value_of("core_rail_min");
        vref_tau = value_of("vref_tau");
        detector_threshold = value_of("detector_threshold");
        detector_delay = value_of("detector_delay");
        ready_delay = value_of("ready_delay");
        battery_ratio = value_of("battery_ratio");
        rail_good_ratio = value_of("rail_good_ratio");
        rail_lost = value_of("rail_lost");
        current_off = value_of("current_off");
        current_start = value_of("current_start");
        current_ready = value_of("current_ready");
        line_dc = value_of("line_dc");
        psrr_zero1_hz = value_of("psrr_zero1_hz");
        psrr_pole1_hz = value_of("psrr_pole1_hz");
        psrr_zero2_hz = value_of("psrr_zero2_hz");
        psrr_pole2_hz = value_of("psrr_pole2_hz");
        rail_decay_tau = value_of("rail_decay_tau");
        vref_decay_tau = value_of("vref_decay_tau");
        dvdd_present = value_of("dvdd_present");
        if (vref_tau <= 0 || rail_decay_tau <= 0 || vref_decay_tau <= 0 || psrr_zero1_hz <= 0 || psrr_pole1_hz <= 0 || psrr_zero2_hz <= 0 || psrr_pole2_hz <= 0)
            $fatal(1, "rembar_model: time constants and the rejection's zeros and poles must be above zero");
        loaded = 1;
    end

    // Settled Vref at the present temperature, rail, battery and load
    function automatic real vref_settled(input real rail, input real battery);
        real x;
        x = (temperature - 27.0) / 100.0;
        return vref_c0 + x * (vref_c1 + x * (vref_c2 + x * (vref_c3 + x * vref_c4)))
            + vref_offset
            + vref_rail * (rail - rail_reference)
            + vref_battery * (battery - battery_reference)
            - vref_load * load;
    endfunction

    // Low-pass state of a zero-pole section (1 + s/zero) / (1 + s/pole), whose
    // output is low + pole / zero * (in - low)
    function automatic real settle(input real low, input real in, input real pole_hz);
        return in + (low - in) * $exp(-step * 6.283185307 * pole_hz);
    endfunction

    function automatic real approach(input real from, input real to, input real tau);
        return to + (from - to) * $exp(-step / tau);
    endfunction

    real battery, logic_supply, target, rail_limit, rail_set, rejection, shaped;
    bit powered, battery_ok, rail_ok, armed, regulated;

    always #(step_ns) if (loaded) begin
        battery = vbat - vss;
        logic_supply = dvdd - vss;
        powered = !(pd === 1'b1 && logic_supply >= dvdd_present) && battery >= battery_start;

        // Sequence start and reset
        if (!powered) begin
            running = 0;
            handover = 0;
            settled_ready = 0;
            running_time = 0.0;
            armed_time = 0.0;
            regulated_time = 0.0;
            soft_level = 0.0;
        end else if (!running) begin
            running = 1;
            running_time = 0.0;
        end else
            running_time += step;

        // Rail: soft start, regulation and dropout
        target = vref_settled(rail_reference, battery);
        rail_set = rail_ratio * target + rail_line * (battery - battery_reference);
        if (running && running_time >= bias_delay)
            soft_level = soft_level + soft_slope * step < rail_set ? soft_level + soft_slope * step : rail_set;
        else if (!running)
            soft_level = 0.0;
        rail_limit = soft_level < battery - rail_dropout ? soft_level : battery - rail_dropout;
        if (rail_limit < 0.0)
            rail_limit = 0.0;
        if (vreg > rail_limit)
            vreg = approach(vreg, rail_limit, rail_decay_tau);
        else
            vreg = rail_limit;
        if (vreg > battery)
            vreg = battery > 0.0 ? battery : 0.0;

        // Core
        if (running && vreg >= core_rail_min)
            core = approach(core, vref_settled(vreg, battery), vref_tau);
        else
            core = approach(core, 0.0, vref_decay_tau);

        // Detector, hand-over and ready
        battery_ok = battery * battery_ratio >= core;
        rail_ok = vreg >= rail_lost;
        armed = running && core >= detector_threshold && rail_ok && battery_ok;
        if (handover && (!rail_ok || !battery_ok)) begin
            handover = 0;
            soft_level = 0.0;
        end
        armed_time = armed && !handover ? armed_time + step : 0.0;
        if (armed && armed_time >= detector_delay)
            handover = 1;
        regulated = handover && vreg >= rail_good_ratio * core;
        regulated_time = regulated ? regulated_time + step : 0.0;
        settled_ready = regulated && regulated_time >= ready_delay && battery_ok;

        // Rejection of battery moves above the dc line term
        if (running) begin
            first_low = settle(first_low, battery, psrr_pole1_hz);
            shaped = first_low + psrr_pole1_hz / psrr_zero1_hz * (battery - first_low);
            second_low = settle(second_low, shaped, psrr_pole2_hz);
            shaped = second_low + psrr_pole2_hz / psrr_zero2_hz * (shaped - second_low);
        end else begin
            first_low = battery;
            second_low = battery;
            shaped = battery;
        end
        rejection = handover ? line_dc * (shaped - battery) : 0.0;
        vref = core + rejection;

        if (!running)
            supply_current = current_off;
        else
            supply_current = (handover ? current_ready : current_start) + load;
        ready = logic_supply >= dvdd_present && settled_ready;
    end

endmodule
