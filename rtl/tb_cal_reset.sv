`timescale 1ns / 1ps

module tb_cal_reset;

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

    kusnap_cal dut (.*);

    kusnap_trim_latch bank (.*);

    // clocks run until the last check, then stop so that the run ends without a message
    logic running = 1'b1;
    logic clocks  = 1'b0;

    initial begin
        wait (clocks);
        while (running) #15.625 xtal_clk = ~xtal_clk;
    end

    initial begin
        wait (clocks && sleep_clk !== 1'bx);
        while (running) #15625 sleep_clk = ~sleep_clk;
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
        #1000 check_engine;
        check_bank;

        // release and run idle
        start     = 1'b0;
        sleep_clk = 1'b0;
        #1000 rst_n = 1'b1;
        #100000 check_engine;
        check_bank;

        running = 1'b0;
        $display("unknown_outputs = %0d", unknown);
    end

endmodule
