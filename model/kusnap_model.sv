// Real-number model of the timer. The ramp runs between the trigger's static trips at the code's
// charging and discharging currents into Ct, and each trip is followed by the trigger and buffer delay
// before clk turns the ramp round. The trigger's switching steps vc towards the next ramp at each clk
// edge, and as each half period starts the ramp's switch shares the charge of its source or sink node
// with Ct. The parameters come from the block testbenches of
// bench/model_blocks.py as plusargs, in volts, farads, amperes, coulombs and seconds.
`timescale 1ns / 1ps

module kusnap_model (
    input  logic       en,
    input  logic [5:0] trim,
    output logic       clk
);
    localparam int GROUPS = 7;

    // group 0 is the base, group k + 1 the units switched by trim[k]
    real ct, vlh, vhl;
    real td_rise0, td_rise63, td_fall0, td_fall63;
    real step_top0, step_top63, step_bottom0, step_bottom63;
    real q_ch0, q_ch63, q_dis0, q_dis63;
    real ich_lo[GROUPS], ich_hi[GROUPS], idis_lo[GROUPS], idis_hi[GROUPS];
    real kappa_ich_lo, kappa_ich_hi, kappa_idis_lo, kappa_idis_hi;
    real vc;
    real charge0, charge63, discharge0, discharge63;
    logic loaded = 1'b0;

    function automatic real plusarg(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "kusnap_model: no +%s", name);
        return value;
    endfunction

    function automatic string group_name(input int group);
        return group == 0 ? "base" : $sformatf("b%0d", group - 1);
    endfunction

    initial begin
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
        kappa_ich_lo = plusarg("kappa_ich_lo");
        kappa_ich_hi = plusarg("kappa_ich_hi");
        kappa_idis_lo = plusarg("kappa_idis_lo");
        kappa_idis_hi = plusarg("kappa_idis_hi");
        ich_lo[0] = plusarg("ich_lo_base");
        ich_hi[0] = plusarg("ich_hi_base");
        idis_lo[0] = plusarg("idis_lo_base");
        idis_hi[0] = plusarg("idis_hi_base");
        for (int group = 1; group < GROUPS; group++) begin
            ich_lo[group] = units(plusarg({"ich_lo_", group_name(group)}), kappa_ich_lo);
            ich_hi[group] = units(plusarg({"ich_hi_", group_name(group)}), kappa_ich_hi);
            idis_lo[group] = units(plusarg({"idis_lo_", group_name(group)}), kappa_idis_lo);
            idis_hi[group] = units(plusarg({"idis_hi_", group_name(group)}), kappa_idis_hi);
        end
        if (!(ct > 0.0 && vlh < vhl)) $fatal(1, "kusnap_model: ct %g F, vlh %g V, vhl %g V", ct, vlh, vhl);

        // mean currents at the end codes, between which the delays, steps and shared charges are drawn
        charge0 = (code_current(ich_lo, kappa_ich_lo, 6'd0) + code_current(ich_hi, kappa_ich_hi, 6'd0)) / 2.0;
        charge63 = (code_current(ich_lo, kappa_ich_lo, 6'd63) + code_current(ich_hi, kappa_ich_hi, 6'd63)) / 2.0;
        discharge0 = (code_current(idis_lo, kappa_idis_lo, 6'd0) + code_current(idis_hi, kappa_idis_hi, 6'd0)) / 2.0;
        discharge63 = (code_current(idis_lo, kappa_idis_lo, 6'd63) + code_current(idis_hi, kappa_idis_hi, 6'd63)) / 2.0;
        loaded = 1'b1;
    end

    // The current falls short of the sum of its groups as it grows: I = base + X - kappa X^2, where X sums
    // the unit currents of the groups switched on. A group read alone on the base gave x = L - kappa L^2,
    // so its own unit current is L = (1 - sqrt(1 - 4 kappa x)) / (2 kappa).
    function automatic real units(input real x, input real kappa);
        if (kappa < 1.0e-30 && kappa > -1.0e-30) return x;
        return (1.0 - $sqrt(1.0 - 4.0 * kappa * x)) / (2.0 * kappa);
    endfunction

    function automatic real code_current(input real currents[GROUPS], input real kappa, input logic [5:0] code);
        real sum = 0.0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (code[bit_index]) sum += currents[bit_index + 1];
        return currents[0] + sum - kappa * sum * sum;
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

    // a trip delay at the code's slope, straight in 1/current between codes 0 and 63, since a slow
    // trip lasts about as long as the ramp takes to cross a fixed part of the window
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

    always begin
        clk = 1'b0;
        vc = 0.0;
        wait (en && loaded);
        while (en) begin
            // share the source node's charge, charge to vhl, then on at the current at vhl until clk rises
            charge_lo = code_current(ich_lo, kappa_ich_lo, trim);
            charge_hi = code_current(ich_hi, kappa_ich_hi, trim);
            slope_current = (charge_lo + charge_hi) / 2.0;
            vc += between(q_ch0, q_ch63, slope_current, charge0, charge63) / ct;
            td = delay(td_rise0, td_rise63, slope_current, charge0, charge63);
            #((ramp_time(vc, vhl, charge_lo, charge_hi) + td) * 1.0e9);
            vc = vhl + charge_hi * td / ct - between(step_top0, step_top63, slope_current, charge0, charge63);
            clk = 1'b1;

            // share the sink node's charge, discharge to vlh, then on at the current at vlh until clk falls
            discharge_lo = code_current(idis_lo, kappa_idis_lo, trim);
            discharge_hi = code_current(idis_hi, kappa_idis_hi, trim);
            slope_current = (discharge_lo + discharge_hi) / 2.0;
            vc -= between(q_dis0, q_dis63, slope_current, discharge0, discharge63) / ct;
            td = delay(td_fall0, td_fall63, slope_current, discharge0, discharge63);
            #((ramp_time(vlh, vc, discharge_lo, discharge_hi) + td) * 1.0e9);
            vc = vlh - discharge_lo * td / ct + between(step_bottom0, step_bottom63, slope_current, discharge0,
                                                        discharge63);
            clk = 1'b0;
        end
    end
endmodule
