`timescale 1ns / 1ps

module pendant_ramp #(
    parameter string ParametersFile     = "",
    parameter real   OutputStep         = 10.0,
    parameter real   LatchDelay         = 3.0,
    parameter real   ReferenceTolerance = 1e-6
) (
    output real  out,
    input  real  vref,
    input  real  vinit,
    input  logic ibias,
    input  logic seq_init,
    input  logic seq_step,
    input  logic seq_strobe,
    input  logic seq_pre_up,
    input  logic seq_pre_dn,
    input  logic seq_share,
    input  logic seq_gear,
    input  logic seq_vreset,
    input  logic seq_sleep,
    output logic decision,
    input  logic dvdd,
    input  logic vdda,
    input  logic vssa
);

    // names and units of the model bench's parameters file
    localparam int Count = 29;

    string names [Count];
    string units [Count];
    real   values [Count];
    bit    given [Count];

    task automatic describe(input int index, input string name, input string unit);
        names[index] = name;
        units[index] = unit;
    endtask

    task automatic describe_all();
        describe(0, "vdd", "V");
        describe(1, "vinit", "V");
        describe(2, "vref", "V");
        describe(3, "period", "s");
        describe(4, "init_time", "s");
        describe(5, "init_residue", "1");
        describe(6, "ramp_time", "s");
        describe(7, "slope", "V/V");
        describe(8, "zero", "V");
        describe(9, "curvature", "1/V");
        describe(10, "buffer_offset", "V");
        describe(11, "output_conductance", "S");
        describe(12, "ramp_capacitance", "F");
        describe(13, "hold_capacitance", "F");
        describe(14, "comparator_offset", "V");
        describe(15, "noise_sigma", "V");
        describe(16, "ramp_white_sigma", "V");
        describe(17, "ramp_flicker_sigma", "V");
        describe(18, "ramp_flicker_exponent", "1");
        describe(19, "fine_up_ratio", "1");
        describe(20, "fine_up_charge", "C");
        describe(21, "fine_down_ratio", "1");
        describe(22, "fine_down_charge", "C");
        describe(23, "coarse_up_ratio", "1");
        describe(24, "coarse_up_charge", "C");
        describe(25, "coarse_down_ratio", "1");
        describe(26, "coarse_down_charge", "C");
        describe(27, "leak_up_current", "A");
        describe(28, "leak_down_current", "A");
    endtask

    // loop parameters, in SI units
    real vdd_level, vinit_level, vref_level, init_time, init_residue, ramp_time;
    real slope, zero, curvature, buffer_offset, output_conductance;
    real ramp_capacitance, hold_capacitance, comparator_offset;
    real fine_up_ratio, fine_up_charge, fine_down_ratio, fine_down_charge;
    real coarse_up_ratio, coarse_up_charge, coarse_down_ratio, coarse_down_charge;
    real leak_up_current, leak_down_current;

    string path;

    function automatic bit space(input byte character);
        return character == " " || character == "\t" || character == "\n" || character == 8'd13;
    endfunction

    function automatic bit blank(input string text);
        for (int i = 0; i < text.len(); i++)
            if (!space(text[i])) return 1'b0;
        return 1'b1;
    endfunction

    function automatic string trimmed(input string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && space(text[first])) first++;
        while (last >= first && space(text[last])) last--;
        if (first > last) return "";
        return text.substr(first, last);
    endfunction

    function automatic int position(input string name);
        for (int i = 0; i < Count; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    task automatic read_line(input string line, input int number);
        int    colon = -1;
        int    index;
        int    fields;
        string name, rest, value_text, unit, extra, tail;
        real   value;

        if (blank(line)) return;
        for (int i = 0; i < line.len(); i++)
            if (colon < 0 && line[i] == ":") colon = i;
        if (colon < 0)
            $fatal(1, "%m: %s line %0d is not 'name: value unit': %s", path, number, line);
        name = "";
        rest = "";
        if (colon > 0) name = trimmed(line.substr(0, colon - 1));
        if (colon < line.len() - 1) rest = line.substr(colon + 1, line.len() - 1);
        value_text = "";
        unit = "";
        extra = "";
        fields = $sscanf(rest, "%s %s %s", value_text, unit, extra);
        if (fields != 2)
            $fatal(1, "%m: %s line %0d is not 'name: value unit': %s", path, number, line);
        index = position(name);
        if (index < 0)
            $fatal(1, "%m: %s line %0d: unknown parameter %s", path, number, name);
        if (given[index])
            $fatal(1, "%m: %s line %0d: %s is given twice", path, number, name);
        if (unit != units[index])
            $fatal(1, "%m: %s line %0d: %s is in %s, expected %s", path, number, name, unit,
                   units[index]);
        tail = "";
        if ($sscanf(value_text, "%f%s", value, tail) != 1 || !finite(value))
            $fatal(1, "%m: %s line %0d: %s is not a finite number", path, number, value_text);
        values[index] = value;
        given[index] = 1'b1;
    endtask

    function automatic real parameter_value(input string name);
        return values[position(name)];
    endfunction

    task automatic load_parameters();
        int    file;
        int    number = 0;
        string line;
        string missing = "";

        describe_all();
        path = ParametersFile;
        if (!$value$plusargs("pendant_ramp_parameters=%s", path) && path.len() == 0)
            $fatal(1, "%m: no parameters file, give +pendant_ramp_parameters=PATH or ParametersFile");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "%m: cannot open the parameters file %s", path);
        line = "";
        while ($fgets(line, file) > 0) begin
            number++;
            read_line(line, number);
            line = "";
        end
        $fclose(file);
        for (int i = 0; i < Count; i++)
            if (!given[i])
                if (missing.len() == 0) missing = names[i];
                else missing = {missing, ", ", names[i]};
        if (missing.len() != 0) $fatal(1, "%m: %s lacks %s", path, missing);

        vdd_level          = parameter_value("vdd");
        vinit_level        = parameter_value("vinit");
        vref_level         = parameter_value("vref");
        init_time          = parameter_value("init_time");
        init_residue       = parameter_value("init_residue");
        ramp_time          = parameter_value("ramp_time");
        slope              = parameter_value("slope");
        zero               = parameter_value("zero");
        curvature          = parameter_value("curvature");
        buffer_offset      = parameter_value("buffer_offset");
        output_conductance = parameter_value("output_conductance");
        ramp_capacitance   = parameter_value("ramp_capacitance");
        hold_capacitance   = parameter_value("hold_capacitance");
        comparator_offset  = parameter_value("comparator_offset");
        fine_up_ratio      = parameter_value("fine_up_ratio");
        fine_up_charge     = parameter_value("fine_up_charge");
        fine_down_ratio    = parameter_value("fine_down_ratio");
        fine_down_charge   = parameter_value("fine_down_charge");
        coarse_up_ratio    = parameter_value("coarse_up_ratio");
        coarse_up_charge   = parameter_value("coarse_up_charge");
        coarse_down_ratio  = parameter_value("coarse_down_ratio");
        coarse_down_charge = parameter_value("coarse_down_charge");
        leak_up_current    = parameter_value("leak_up_current");
        leak_down_current  = parameter_value("leak_down_current");

        if (!(vdd_level > 0 && parameter_value("period") > 0 && init_time > 0 && ramp_time > 0
              && ramp_capacitance > 0 && hold_capacitance > 0))
            $fatal(1, "%m: %s: vdd, period, init_time, ramp_time and the capacitances must be positive",
                   path);
        if (!(init_residue >= 0 && init_residue < 0.1))
            $fatal(1, "%m: %s: init_residue must lie between 0 and 0.1", path);
        if (!(fine_up_ratio > 0 && fine_up_ratio < 1 && fine_down_ratio > 0 && fine_down_ratio < 1
              && coarse_up_ratio > 0 && coarse_up_ratio < 1 && coarse_down_ratio > 0
              && coarse_down_ratio < 1))
            $fatal(1, "%m: %s: every share ratio must lie between 0 and 1", path);
        prepare_equations();
    endtask

    // model equations, static for speed because the ramp calls them at every output step
    real bow, shape_scale, bow_factor;

    task automatic prepare_equations();
        bow = output_conductance * ramp_time / ramp_capacitance;
        shape_scale = -expm1(-bow);
        bow_factor = 1 - output_conductance * ramp_time / (2 * ramp_capacitance);
    endtask

    function real span(input real control);
        span = (slope * (control - zero) - curvature * (control - zero) * (control - zero)) * bow_factor;
    endfunction

    function real expm1(input real x);
        if (x > -1e-3 && x < 1e-3) expm1 = x + x * x / 2 + x * x * x / 6 + x * x * x * x / 24;
        else expm1 = $exp(x) - 1;
    endfunction

    function real ramp_shape(input real fraction);
        if (bow < 1e-9) ramp_shape = fraction;
        else ramp_shape = -expm1(-bow * fraction) / shape_scale;
    endfunction

    // state of the analog side
    typedef enum {Up, Down, Unknown} direction_t;

    real        not_a_number;
    bit         supplied;
    real        vctrl;
    real        vctrl_time;
    direction_t precharge;
    real        fine_level;
    real        coarse_level;
    real        ramp_level;
    real        height;
    real        init_since;
    bit         charging;
    real        charge_since;
    real        charge_from;

    logic init_was, step_was, strobe_was, pre_up_was, pre_dn_was, share_was, vreset_was, sleep_was;

    function automatic bit known(input logic level);
        return level === 1'b0 || level === 1'b1;
    endfunction

    function real seconds_since(input real time_ns);
        seconds_since = ($realtime - time_ns) * 1e-9;
    endfunction

    function real leak_current();
        case (precharge)
            Up:      leak_current = leak_up_current;
            Down:    leak_current = leak_down_current;
            default: leak_current = not_a_number;
        endcase
    endfunction

    // vctrl at the present instant, with the leakage since its last update
    function real vctrl_now();
        if (seq_vreset === 1'b1) vctrl_now = vinit_level;
        else vctrl_now = vctrl - leak_current() * seconds_since(vctrl_time) / hold_capacitance;
    endfunction

    task automatic settle_vctrl();
        vctrl = vctrl_now();
        vctrl_time = $realtime;
    endtask

    task drive_out();
        if (!supplied || !known(seq_sleep)) out = not_a_number;
        else if (seq_sleep === 1'b0) out = ramp_level + buffer_offset;
    endtask

    task refresh_ramp();
        ramp_level = charge_from + span(vctrl_now()) * ramp_shape(seconds_since(charge_since) / ramp_time);
        drive_out();
    endtask

    function automatic string supply_fault();
        if (dvdd !== 1'b1) return $sformatf("dvdd is %b", dvdd);
        if (vdda !== 1'b1) return $sformatf("vdda is %b", vdda);
        if (vssa !== 1'b0) return $sformatf("vssa is %b", vssa);
        if (ibias !== 1'b1) return $sformatf("ibias is %b", ibias);
        if (!(vref - vref_level <= ReferenceTolerance && vref_level - vref <= ReferenceTolerance))
            return $sformatf("vref is %.9g V, the parameters' %.9g V", vref, vref_level);
        if (!(vinit - vinit_level <= ReferenceTolerance && vinit_level - vinit <= ReferenceTolerance))
            return $sformatf("vinit is %.9g V, the parameters' %.9g V", vinit, vinit_level);
        return "";
    endfunction

    // every held quantity is lost, and decision and out become unknown
    task automatic lose_state();
        supplied     = 1'b0;
        charging     = 1'b0;
        vctrl        = not_a_number;
        vctrl_time   = $realtime;
        precharge    = Unknown;
        fine_level   = not_a_number;
        coarse_level = not_a_number;
        ramp_level   = not_a_number;
        decision     <= 1'bx;
        out          = not_a_number;
    endtask

    // Ch is unknown until vreset, fine and coarse start at vdda and the latch starts low
    task automatic power_up();
        supplied     = 1'b1;
        charging     = 1'b0;
        vctrl        = not_a_number;
        vctrl_time   = $realtime;
        precharge    = Up;
        fine_level   = vdd_level;
        coarse_level = vdd_level;
        ramp_level   = vinit_level;
        height       = 0.0;
        init_since   = $realtime;
        decision     <= 1'b0;
        {init_was, step_was, strobe_was, pre_up_was, pre_dn_was, share_was, vreset_was,
         sleep_was} = 'x;
    endtask

    // a pin that leaves a known level for x or z spoils what it controls; one that comes from x
    // or z at the start is taken at its new level without an edge
    function automatic bit spoiled(input logic was, input logic level);
        return known(was) && !known(level);
    endfunction

    task automatic react_vreset();
        if (spoiled(vreset_was, seq_vreset)) begin
            vctrl = not_a_number;
            vctrl_time = $realtime;
        end else if (seq_vreset === 1'b0 && vreset_was === 1'b1) begin
            vctrl = vinit_level;
            vctrl_time = $realtime;
        end
    endtask

    task automatic react_init();
        if (spoiled(init_was, seq_init)) begin
            ramp_level = not_a_number;
        end else if (seq_init === 1'b1 && init_was !== 1'b1) begin
            height = ramp_level == ramp_level ? ramp_level - vinit_level : 0.0;
            init_since = $realtime;
            ramp_level = vinit_level;
        end else if (seq_init === 1'b0 && init_was === 1'b1) begin
            // the source's time constant leaves rho of the height after each init_time
            ramp_level = vinit_level
                         + $pow(init_residue, seconds_since(init_since) / init_time) * height;
        end
    endtask

    function automatic bit charges();
        return seq_step === 1'b1 && seq_init === 1'b0 && seq_sleep === 1'b0;
    endfunction

    // a ramp cut short by init ends where it stood, before init takes the node to vinit
    task automatic react_step_end();
        if (spoiled(step_was, seq_step) && seq_init !== 1'b1) begin
            charging = 1'b0;
            ramp_level = not_a_number;
        end else if (charging && !charges()) begin
            refresh_ramp();
            charging = 1'b0;
        end
    endtask

    task automatic react_step_start();
        if (!charging && charges()) begin
            charge_since = $realtime;
            charge_from = ramp_level;
            charging = 1'b1;
        end
    endtask

    task automatic react_sleep();
        if (spoiled(sleep_was, seq_sleep)) ramp_level = not_a_number;
    endtask

    // the latch decides on out as it stands when the strobe rises; high means the end point is low
    task automatic react_strobe();
        if (spoiled(strobe_was, seq_strobe)) begin
            decision <= 1'bx;
        end else if (seq_strobe === 1'b1 && strobe_was === 1'b0) begin
            if (out == out) decision <= #(LatchDelay) out < vref_level + comparator_offset;
            else decision <= #(LatchDelay) 1'bx;
        end
    endtask

    task automatic react_precharge();
        if (spoiled(pre_up_was, seq_pre_up) || spoiled(pre_dn_was, seq_pre_dn)
                || (seq_pre_up === 1'b1 && seq_pre_dn === 1'b1)) begin
            settle_vctrl();
            precharge = Unknown;
            fine_level = not_a_number;
            coarse_level = not_a_number;
        end else if (seq_pre_up === 1'b1) begin
            settle_vctrl();
            precharge = Up;
            fine_level = vdd_level;
            coarse_level = vdd_level;
        end else if (seq_pre_dn === 1'b1) begin
            settle_vctrl();
            precharge = Down;
            fine_level = 0.0;
            coarse_level = 0.0;
        end
    endtask

    task automatic react_share();
        real ratio;
        real charge;

        if (spoiled(share_was, seq_share)) begin
            vctrl = not_a_number;
            vctrl_time = $realtime;
        end else if (seq_share === 1'b1 && share_was === 1'b0) begin
            settle_vctrl();
            if (seq_gear === 1'b1 && precharge != Unknown) begin
                ratio = precharge == Up ? coarse_up_ratio : coarse_down_ratio;
                charge = precharge == Up ? coarse_up_charge : coarse_down_charge;
                vctrl = vctrl + ratio * (coarse_level - vctrl) + charge / hold_capacitance;
                fine_level = vctrl;
                coarse_level = vctrl;
            end else if (seq_gear === 1'b0 && precharge != Unknown) begin
                ratio = precharge == Up ? fine_up_ratio : fine_down_ratio;
                charge = precharge == Up ? fine_up_charge : fine_down_charge;
                vctrl = vctrl + ratio * (fine_level - vctrl) + charge / hold_capacitance;
                fine_level = vctrl;
            end else begin
                vctrl = not_a_number;
            end
        end
    endtask

    // pins are taken in the order of the analog side, so that edges of one clock act alike in any
    // delta order
    task automatic react();
        string fault = supply_fault();

        if (fault.len() != 0) begin
            if (supplied) $error("%m: %s at %.3f ns, so out and decision are unknown", fault, $realtime);
            lose_state();
            return;
        end
        if (!supplied) power_up();
        react_sleep();
        react_vreset();
        react_step_end();
        react_init();
        react_step_start();
        react_strobe();
        react_precharge();
        react_share();
        drive_out();
        {init_was, step_was, strobe_was, pre_up_was, pre_dn_was, share_was, vreset_was, sleep_was} =
            {seq_init, seq_step, seq_strobe, seq_pre_up, seq_pre_dn, seq_share, seq_vreset, seq_sleep};
    endtask

    bit    loaded = 1'b0;
    real   zero_value = 0.0;
    string start_fault, late_fault;

    initial begin
        not_a_number = zero_value / zero_value;
        supplied = 1'b0;
        decision = 1'bx;
        out = not_a_number;
        load_parameters();
        loaded = 1'b1;
        start_fault = supply_fault();
        if (start_fault.len() == 0) react();
        forever begin
            @(seq_init, seq_step, seq_strobe, seq_pre_up, seq_pre_dn, seq_share, seq_gear, seq_vreset,
              seq_sleep, vref, vinit, ibias, dvdd, vdda, vssa);
            react();
        end
    end

    // a supply or reference that is wrong from the start is reported once the time-zero
    // assignments of the testbench have landed
    initial begin
        wait (loaded);
        #0;
        late_fault = supply_fault();
        if (late_fault.len() != 0)
            $error("%m: %s at time zero, so out and decision are unknown", late_fault);
    end

    // the ramp is drawn in steps while it charges
    initial forever begin
        wait (charging);
        #(OutputStep);
        if (charging) refresh_ramp();
    end

endmodule
