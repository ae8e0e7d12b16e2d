`timescale 1ns / 1ps

module kusnap_trim_latch #(
    parameter real WRITE_DELAY_NS = 1000.0
) (
    input  logic       por_load,
    input  logic [5:0] prod_code,
    input  logic       domain_on,
    input  logic       cal_override,
    input  logic       cal_write,
    input  logic [5:0] cal_code,
    output logic [5:0] trim
);

    logic [5:0] latched;
    logic       override_iso;
    logic       write_iso;

    // isolation
    // domain_on comes from the always-on power controller and is low while the 1.8 V domain is off
    // or held in reset, so a floating override or write from that domain can never reach the latches.
    // The write passes a level shifter and an AND gate on the 0.60 V rail, which are slow at ss, so the
    // model delays it by WRITE_DELAY_NS on both edges. This is a model value, not a measured one.
    assign override_iso = cal_override & domain_on;
    assign #(WRITE_DELAY_NS) write_iso = cal_write & domain_on;

    // retention latches
    // The bank sits on the 0.60 V always-on rail, so the 1.8 V synthesis flow does not take this file.
    // cal_code must hold from before cal_write rises until after write_iso falls.
    always_latch begin
        if (por_load)       latched = prod_code;
        else if (write_iso) latched = cal_code;
    end

    assign trim = override_iso ? cal_code : latched;

endmodule
