`timescale 1ns / 1ps

module tb_cal_reset;

    // a short window keeps each calibration to about half a million cycles; 100 periods of 32.0 kHz
    localparam int WINDOW       = 100_000;
    localparam int SETTLE       = 64;
    localparam int TARGET_COUNT = 100;

    // the part reads 32.0 kHz at code 20, and was trimmed to code 17 (30.5 kHz), which differs in two bits
    localparam int OLD_CODE = 17;
    localparam int NEW_CODE = 20;

    localparam real XTAL_HALF_NS = 15.625;
    localparam real LEAD_NS      = 4000.0;

    logic       xtal_clk;
    logic       rst_n;
    logic       start;
    logic       sleep_clk;
    logic       por_load;
    logic       domain_on;
    logic [5:0] prod_code;
    logic [5:0] cal_code;
    logic       cal_override;
    logic       cal_write;
    logic       busy;
    logic       done;
    logic       failed;
    logic       out_of_range;
    logic [5:0] trim;

    kusnap_cal #(.WINDOW(WINDOW), .SETTLE(SETTLE), .TARGET_COUNT(TARGET_COUNT)) dut (.*);

    kusnap_trim_latch bank (.*);

    // clocks run until the last check, then stop so that the run ends without a message
    logic running = 1'b1;
    logic clocks  = 1'b0;

    initial begin
        wait (clocks);
        while (running) #(XTAL_HALF_NS) xtal_clk = ~xtal_clk;
    end

    // the part: f = 22.0 kHz (44 + code) / 44
    initial begin
        wait (clocks && sleep_clk !== 1'bx);
        while (running) begin
            if (trim === 6'bxxxxxx) #1000;
            else                    #(0.5e9 * 44.0 / (22000.0 * (44 + trim)));
            sleep_clk = ~sleep_clk;
        end
    end

    int unknown = 0;

    function automatic int unknown_bits(input logic [19:0] outputs);
        int count = 0;
        for (int i = 0; i < 20; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic check_engine;
        unknown += unknown_bits({cal_code, cal_override, cal_write, busy, done, failed, out_of_range, 8'h00});
    endtask

    task automatic check_bank;
        unknown += unknown_bits({trim, 14'h0000});
    endtask

    // write cases
    int write_cases = 0;
    int other_code = 0;
    int new_code = 0;
    int steady_errors = 0;
    int reference_errors = 0;
    logic [5:0] written;

    always @(posedge xtal_clk) begin
        if (rst_n === 1'b1 && cal_write && cal_code !== written) steady_errors++;
        written <= cal_code;
    end

    task automatic production_trim;
        prod_code = 6'(OLD_CODE);
        por_load  = 1'b1;
        #100 por_load = 1'b0;
        #100;
    endtask

    // domain_on falls offset_ns after cal_write rises, rst_n follows LEAD_NS later (or lead_ns when the
    // rule is broken on purpose), and both come back in the same order
    task automatic interrupted_write(input real offset_ns, input real lead_ns, output logic [5:0] ending);
        production_trim();
        @(negedge xtal_clk) start = 1'b1;
        @(negedge xtal_clk) start = 1'b0;
        // the write starts as the engine enters WRITE_SETUP, 4 us before cal_write rises
        wait (dut.state === dut.WRITE_SETUP);
        #(offset_ns);
        domain_on = 1'b0;
        #(lead_ns) rst_n = 1'b0;
        #10_000 domain_on = 1'b1;
        #(LEAD_NS) rst_n = 1'b1;
        #20_000 ending = trim;
    endtask

    real offset_ns;
    logic [5:0] ending;

    initial begin
        // nothing from the 1.8 V domain is known before its reset
        xtal_clk  = 1'bx;
        rst_n     = 1'bx;
        start     = 1'bx;
        sleep_clk = 1'bx;

        // the always-on side: power controller and production code
        domain_on = 1'b0;
        prod_code = 6'd25;
        por_load  = 1'b1;
        #100 por_load = 1'b0;
        #100 check_bank;

        // reset with every engine input still unknown
        xtal_clk = 1'b0;
        clocks   = 1'b1;
        #100 rst_n = 1'b0;
        #1000 check_engine;
        check_bank;

        domain_on = 1'b1;
        #(LEAD_NS) check_engine;
        check_bank;

        // release and run idle
        start     = 1'b0;
        sleep_clk = 1'b0;
        #1000 rst_n = 1'b1;
        #100000 check_engine;
        check_bank;

        // an uninterrupted calibration ends at the new code
        production_trim();
        @(negedge xtal_clk) start = 1'b1;
        @(negedge xtal_clk) start = 1'b0;
        wait (busy === 1'b1);
        wait (busy === 1'b0);
        $display("reference done %0d trim %0d", done, trim);
        if (!done || trim !== 6'(NEW_CODE)) reference_errors++;

        // domain off, then reset, from 4 us before cal_write rises (the override already on the new code)
        // to 14 us after, past the fall of busy; every case ends at the old or the new code
        for (int step = 0; step <= 36; step++) begin
            offset_ns = step * 500.0;
            interrupted_write(offset_ns, LEAD_NS, ending);
            write_cases++;
            if (ending === 6'(NEW_CODE)) new_code++;
            else if (ending !== 6'(OLD_CODE)) other_code++;
            $display("write case from_cal_write_ns %.0f trim %0d", offset_ns - 4000.0, ending);
        end

        // the rule broken on purpose: rst_n a cycle after domain_on, in the middle of the write, lets the
        // reset of cal_code through the slow isolation; the case must end at another code
        interrupted_write(6000.0, 31.25, ending);
        $display("broken rule trim %0d", ending);

        running = 1'b0;
        $display("unknown_outputs = %0d", unknown);
        $display("write_cases = %0d", write_cases);
        $display("write_new_code = %0d", new_code);
        $display("write_other_code = %0d", other_code + steady_errors + reference_errors);
        $display("broken_rule_seen = %0d", ending !== 6'(OLD_CODE) && ending !== 6'(NEW_CODE));
    end

endmodule
