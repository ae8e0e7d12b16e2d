// en cases at one code (+code, default 0), read by bench/model.py
`timescale 1ns / 1ps

module tb_enable;
    logic en = 1'b0;
    logic [5:0] trim = 6'd0;
    logic clk;
    int code = 0;
    int edges_disabled, high_disabled, high_after_fall;
    real start;

    kusnap_model dut (.en(en), .trim(trim), .clk(clk));

    initial begin
        edges_disabled = 0;
        forever begin
            @(posedge clk);
            if (en !== 1'b1) edges_disabled++;
        end
    end

    initial begin
        high_disabled = 0;
        forever begin
            #100;
            if (en !== 1'b1 && clk !== 1'b0) high_disabled++;
        end
    end

    initial begin
        high_after_fall = 0;
        forever begin
            @(negedge en);
            #0.001;
            if (clk !== 1'b0) high_after_fall++;
        end
    end

    task automatic rise_and_time();
        en = 1'b1;
        start = $realtime;
        @(posedge clk);
        $display("first_edge_ns %.6f", $realtime - start);
    endtask

    initial begin
        void'($value$plusargs("code=%d", code));
        if (code < 0 || code > 63) $fatal(1, "tb_enable: code %0d", code);
        trim = code[5:0];

        // held off, then on for three periods
        #20000;
        rise_and_time();
        repeat (2) @(posedge clk);
        start = $realtime;
        @(posedge clk);
        $display("period_ns %.6f", $realtime - start);

        // en falls 1 us into a high phase and stays low for 200 us, longer than any period
        #1000;
        en = 1'b0;
        #200000;
        rise_and_time();

        // en falls 1 us into a low phase
        @(negedge clk);
        #1000;
        en = 1'b0;
        #200000;
        rise_and_time();

        // a 1 us low pulse 1 us into a low phase restarts the timer
        @(negedge clk);
        #1000;
        en = 1'b0;
        #1000;
        rise_and_time();
        repeat (2) @(posedge clk);

        en = 1'b0;
        #200000;
        $display("edges_disabled %0d", edges_disabled);
        $display("high_disabled %0d", high_disabled);
        $display("high_after_fall %0d", high_after_fall);
        $finish;
    end
endmodule
