// Real-number model of the timer. The ramp runs between the trigger's static trips at the code's
// charging and discharging currents into Ct, and each trip is followed by the trigger and buffer delay
// before clk turns the ramp round. The trigger's switching steps vc towards the next ramp at each clk
// edge, and as each half period starts the ramp's switch shares the charge of its source or sink node
// with Ct. en low holds clk low and vc at 0 V at once; after en rises the first ramp runs from 0 V and
// is lengthened by the wake-up time. The parameters come from the block testbenches of
// bench/model_blocks.py as plusargs, in volts, farads, amperes, coulombs and seconds, given one by one
// or from a file named by +kusnap_params (model/params).
`timescale 1ns / 1ps

module kusnap_model (
    input  logic       en,
    input  logic [5:0] trim,
    output logic       clk
);
    localparam int GROUPS = 7;
    localparam logic [1:0] ICH_LO = 2'd0, ICH_HI = 2'd1, IDIS_LO = 2'd2, IDIS_HI = 2'd3;

    // group 0 is the base, group k + 1 the units switched by trim[k]
    real ct, vlh, vhl;
    real td_rise0, td_rise63, td_fall0, td_fall63;
    real step_top0, step_top63, step_bottom0, step_bottom63;
    real q_ch0, q_ch63, q_dis0, q_dis63;
    real t_wake0, t_wake63;
    real current[4][GROUPS];
    real kappa[4];
    real vc;
    real charge0, charge63, discharge0, discharge63;
    logic loaded = 1'b0;
    string params_file = "";

    // a line of a parameter file is blank, a comment, or +name=value; the name is empty for the first two
    function automatic int equals_at(input string line);
        for (int index = 1; index < line.len(); index++)
            if (line.substr(index, index) == "=") return index;
        return -1;
    endfunction

    function automatic string line_name(input string line);
        int equals = equals_at(line);
        if (line.len() == 0 || line.substr(0, 0) == "#") return "";
        if (line.len() > 1 && line.substr(0, 1) == "//") return "";
        if (line.substr(0, 0) != "+" || equals < 2 || equals == line.len() - 1)
            $fatal(1, "kusnap_model: %s: '%s' is not +name=value", params_file, line);
        return line.substr(1, equals - 1);
    endfunction

    // the characters are checked first, because $sscanf in Verilator gives no count for a trailing %s
    function automatic logic numeric(input byte character);
        string allowed = "0123456789+-.eE";
        for (int index = 0; index < allowed.len(); index++)
            if (character == allowed[index]) return 1'b1;
        return 1'b0;
    endfunction

    function automatic real line_value(input string line);
        string text = line.substr(line_name(line).len() + 2, line.len() - 1);
        real value = 0.0;
        for (int index = 0; index < text.len(); index++)
            if (!numeric(text[index])) $fatal(1, "kusnap_model: %s: '%s' has no number after its =", params_file, line);
        if ($sscanf(text, "%f", value) != 1)
            $fatal(1, "kusnap_model: %s: '%s' has no number after its =", params_file, line);
        return value;
    endfunction

    function automatic string trimmed(input string line);
        int last = line.len() - 1;
        while (last >= 0 && (line.substr(last, last) == "\n" || line.substr(last, last) == "\r"
                             || line.substr(last, last) == " "))
            last--;
        if (last < 0) return "";
        return line.substr(0, last);
    endfunction

    // a parameter's value in the file, which must hold it exactly once
    function automatic real from_file(input string wanted);
        int file;
        int found = 0;
        string line;
        real result = 0.0;
        file = $fopen(params_file, "r");
        if (file == 0) $fatal(1, "kusnap_model: can't open %s", params_file);
        line = "";
        while ($fgets(line, file) > 0) begin
            line = trimmed(line);
            if (line_name(line) == wanted) begin
                found++;
                result = line_value(line);
            end
            line = "";
        end
        $fclose(file);
        if (found != 1) $fatal(1, "kusnap_model: %s holds +%s %0d times", params_file, wanted, found);
        return result;
    endfunction

    // the command line wins over the file
    function automatic real plusarg(input string name);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) return value;
        if (params_file == "") $fatal(1, "kusnap_model: no +%s and no +kusnap_params", name);
        return from_file(name);
    endfunction

    function automatic string group_name(input int group);
        if (group == 0) return "base";
        return $sformatf("b%0d", group - 1);
    endfunction

    initial begin
        if (!$value$plusargs("kusnap_params=%s", params_file)) params_file = "";
        ct = plusarg("ct");
        vlh = plusarg("vlh");
        vhl = plusarg("vhl");
        td_rise0 = plusarg("td_rise0");
        td_rise63 = plusarg("td_rise63");
        td_fall0 = plusarg("td_fall0");
        td_fall63 = plusarg("td_fall63");
        step_top0 = plusarg("step_top0");
        step_top63 = plusarg("step_top63");
        step_bottom0 = plusarg("step_bottom0");
        step_bottom63 = plusarg("step_bottom63");
        q_ch0 = plusarg("q_ch0");
        q_ch63 = plusarg("q_ch63");
        q_dis0 = plusarg("q_dis0");
        q_dis63 = plusarg("q_dis63");
        t_wake0 = plusarg("t_wake0");
        t_wake63 = plusarg("t_wake63");
        kappa[ICH_LO] = plusarg("kappa_ich_lo");
        kappa[ICH_HI] = plusarg("kappa_ich_hi");
        kappa[IDIS_LO] = plusarg("kappa_idis_lo");
        kappa[IDIS_HI] = plusarg("kappa_idis_hi");
        current[ICH_LO][0] = plusarg("ich_lo_base");
        current[ICH_HI][0] = plusarg("ich_hi_base");
        current[IDIS_LO][0] = plusarg("idis_lo_base");
        current[IDIS_HI][0] = plusarg("idis_hi_base");
        for (int group = 1; group < GROUPS; group++) begin
            current[ICH_LO][group] = units(plusarg({"ich_lo_", group_name(group)}), kappa[ICH_LO]);
            current[ICH_HI][group] = units(plusarg({"ich_hi_", group_name(group)}), kappa[ICH_HI]);
            current[IDIS_LO][group] = units(plusarg({"idis_lo_", group_name(group)}), kappa[IDIS_LO]);
            current[IDIS_HI][group] = units(plusarg({"idis_hi_", group_name(group)}), kappa[IDIS_HI]);
        end
        if (!(ct > 0.0 && vlh < vhl)) $fatal(1, "kusnap_model: ct %g F, vlh %g V, vhl %g V", ct, vlh, vhl);

        // mean currents at the end codes, between which the delays, steps and shared charges are drawn
        charge0 = (code_current(ICH_LO, 6'd0) + code_current(ICH_HI, 6'd0)) / 2.0;
        charge63 = (code_current(ICH_LO, 6'd63) + code_current(ICH_HI, 6'd63)) / 2.0;
        discharge0 = (code_current(IDIS_LO, 6'd0) + code_current(IDIS_HI, 6'd0)) / 2.0;
        discharge63 = (code_current(IDIS_LO, 6'd63) + code_current(IDIS_HI, 6'd63)) / 2.0;
        loaded = 1'b1;
    end

    // The current falls short of the sum of its groups as it grows: I = base + X - kappa X^2, where X sums
    // the unit currents of the groups switched on. A group read alone on the base gave x = L - kappa L^2,
    // so its own unit current is L = (1 - sqrt(1 - 4 kappa x)) / (2 kappa).
    function automatic real units(input real x, input real compression);
        if (compression < 1.0e-30 && compression > -1.0e-30) return x;
        return (1.0 - $sqrt(1.0 - 4.0 * compression * x)) / (2.0 * compression);
    endfunction

    function automatic real code_current(input logic [1:0] table_index, input logic [5:0] code);
        real sum = 0.0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (code[bit_index]) sum += current[table_index][bit_index + 1];
        return current[table_index][0] + sum - kappa[table_index] * sum * sum;
    endfunction

    // the current at vc, straight between its values at the trips
    function automatic real at(input real v, input real i_lo, input real i_hi);
        return i_lo + (i_hi - i_lo) * (v - vlh) / (vhl - vlh);
    endfunction

    // t = Ct (vb - va) / (ib - ia) ln(ib / ia) for a current straight in vc, Ct (vb - va) / i for a constant one
    function automatic real ramp_time(input real va, input real vb, input real i_lo, input real i_hi);
        real ia = at(va, i_lo, i_hi);
        real ib = at(vb, i_lo, i_hi);
        real change = (ib - ia) / ia;
        if (change < 1e-6 && change > -1e-6) return ct * (vb - va) / ia;
        return ct * (vb - va) / (ib - ia) * $ln(ib / ia);
    endfunction

    // a trip delay or the wake-up time at the code's slope, straight in 1/current between codes 0 and 63,
    // since a slow trip lasts about as long as the ramp takes to cross a fixed part of the window
    function automatic real delay(input real at_code0, input real at_code63, input real i, input real i0,
                                  input real i63);
        return at_code0 + (at_code63 - at_code0) * (1.0 / i - 1.0 / i0) / (1.0 / i63 - 1.0 / i0);
    endfunction

    // a step or a shared charge at the code's current, straight in the current between codes 0 and 63
    function automatic real between(input real at_code0, input real at_code63, input real i, input real i0,
                                  input real i63);
        return at_code0 + (at_code63 - at_code0) * (i - i0) / (i63 - i0);
    endfunction

    real charge_lo, charge_hi, discharge_lo, discharge_hi, td, slope_current;

    task automatic run();
        real wake;
        real wait_time;
        logic first = 1'b1;
        forever begin
            // share the source node's charge, charge to vhl, then on at the current at vhl until clk rises
            charge_lo = code_current(ICH_LO, trim);
            charge_hi = code_current(ICH_HI, trim);
            slope_current = (charge_lo + charge_hi) / 2.0;
            vc += between(q_ch0, q_ch63, slope_current, charge0, charge63) / ct;
            td = delay(td_rise0, td_rise63, slope_current, charge0, charge63);
            wait_time = ramp_time(vc, vhl, charge_lo, charge_hi) + td;

            // The wake-up time lengthens the first ramp from 0 V while the reference and bias lines
            // settle. It is negative where the transistors' first ramp runs faster than a settled one.
            if (first) begin
                wake = delay(t_wake0, t_wake63, slope_current, charge0, charge63);
                if (!(wait_time + wake > 0.0))
                    $fatal(1, "kusnap_model: a wake-up time of %g s leaves no first ramp of %g s", wake, wait_time);
                wait_time += wake;
                first = 1'b0;
            end
            #(wait_time * 1.0e9);
            vc = vhl + charge_hi * td / ct - between(step_top0, step_top63, slope_current, charge0, charge63);
            clk = 1'b1;

            // share the sink node's charge, discharge to vlh, then on at the current at vlh until clk falls
            discharge_lo = code_current(IDIS_LO, trim);
            discharge_hi = code_current(IDIS_HI, trim);
            slope_current = (discharge_lo + discharge_hi) / 2.0;
            vc -= between(q_dis0, q_dis63, slope_current, discharge0, discharge63) / ct;
            td = delay(td_fall0, td_fall63, slope_current, discharge0, discharge63);
            #((ramp_time(vlh, vc, discharge_lo, discharge_hi) + td) * 1.0e9);
            vc = vlh - discharge_lo * td / ct + between(step_bottom0, step_bottom63, slope_current, discharge0,
                                                        discharge63);
            clk = 1'b0;
        end
    endtask

    // en low stops the ramp wherever it is: clk low, Ct held at vss
    always begin
        clk = 1'b0;
        vc = 0.0;
        wait (en === 1'b1 && loaded);
        fork
            run();
            wait (en !== 1'b1);
        join_any
        disable fork;
    end
endmodule
