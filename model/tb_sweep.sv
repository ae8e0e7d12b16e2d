// Every code from +first to +last (default 0 to 63) in turn: the period between two rising edges once
// the code has taken hold, printed in ns.
`timescale 1ns / 1ps

module tb_sweep;
    logic en = 1'b0;
    logic [5:0] trim = 6'd0;
    logic clk;
    int first = 0, last = 63;
    real start;

    kusnap_model dut (.en(en), .trim(trim), .clk(clk));

    initial begin
        void'($value$plusargs("first=%d", first));
        void'($value$plusargs("last=%d", last));
        if (first < 0 || last > 63 || first > last) $fatal(1, "tb_sweep: codes %0d to %0d", first, last);
        #1 en = 1'b1;
        for (int code = first; code <= last; code++) begin
            trim = code[5:0];
            repeat (3) @(posedge clk);
            start = $realtime;
            @(posedge clk);
            $display("code %0d period_ns %.6f", code, $realtime - start);
        end
        $finish;
    end
endmodule
