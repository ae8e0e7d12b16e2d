`timescale 1ns / 1ps

module tb_cal_sanity;

    // 1 000 000 crystal cycles at 32 MHz hold 1000 periods of 32.0 kHz
    localparam int WINDOW       = 1_000_000;
    localparam int SETTLE       = 1024;
    localparam int TARGET_COUNT = 1000;
    localparam real XTAL_HALF_NS = 15.625;

    localparam int EXPECT_DONE  = 0;
    localparam int EXPECT_RANGE = 1;
    localparam int EXPECT_FAIL  = 2;

    logic       xtal_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       sleep_clk = 1'b0;
    logic       por_load = 1'b0;
    logic       domain_on = 1'b0;
    logic [5:0] prod_code = 6'd23;
    logic [5:0] cal_code;
    logic       cal_override;
    logic       cal_write;
    logic       busy;
    logic       done;
    logic       failed;
    logic       out_of_range;
    logic [5:0] trim;

    kusnap_cal #(
        .WINDOW(WINDOW),
        .SETTLE(SETTLE),
        .TARGET_COUNT(TARGET_COUNT)
    ) dut (.*);

    kusnap_trim_latch bank (.*);

    always #(XTAL_HALF_NS) xtal_clk = ~xtal_clk;

    // synthetic part
    real first_hz;
    real delay_s;
    real bow;
    real scale;
    int  slope;
    int  chatter;
    int  odd_code_a;
    real odd_scale_a;
    int  odd_code_b;
    real odd_scale_b;

    function automatic real frequency_hz(input int code);
        real hz;
        case (slope)
            1:       hz = first_hz * (44 + 63 - code) / 44.0;
            2:       hz = first_hz * (1.0 + 0.8 * code / 63.0);
            default: hz = first_hz * (44 + code) / 44.0 * (1.0 + bow * 4.0 * code * (63 - code) / 3969.0);
        endcase
        if (delay_s > 0.0) hz = 1.0 / (1.0 / hz + delay_s);
        if (code == odd_code_a) hz = hz * odd_scale_a;
        if (code == odd_code_b) hz = hz * odd_scale_b;
        return hz * scale;
    endfunction

    // a chattering level shifter adds two 40 ns pulses after every edge, which the debounce must drop
    always begin
        if (first_hz <= 0.0 || frequency_hz(int'(trim)) <= 0.0) begin
            #1000;
        end else begin
            #(0.5e9 / frequency_hz(int'(trim)) - 160.0 * chatter);
            sleep_clk = ~sleep_clk;
            if (chatter) repeat (4) #40 sleep_clk = ~sleep_clk;
        end
    end

    // probe codes only while busy, and a steady code through the write
    int errors = 0;
    logic [5:0] written;

    always @(posedge xtal_clk) begin
        if (rst_n && cal_override && !busy) begin
            $display("error: override without busy at code %0d", cal_code);
            errors++;
        end
        if (cal_write && cal_code != written) begin
            $display("error: cal_code moved from %0d to %0d during the write", written, cal_code);
            errors++;
        end
        written <= cal_code;
    end

    task automatic part(input real hz, input real delay, input real curve, input int kind, input int production);
        first_hz    = hz;
        delay_s     = delay;
        bow         = curve;
        slope       = kind;
        scale       = 1.0;
        chatter     = 0;
        odd_code_a  = -1;
        odd_scale_a = 1.0;
        odd_code_b  = -1;
        odd_scale_b = 1.0;
        prod_code   = 6'(production);
        por_load    = 1'b1;
        #100 por_load = 1'b0;
    endtask

    task automatic calibrate(input string name, input int expect_kind, input int expect_code);
        int cycles;
        logic [5:0] previous;
        previous = trim;
        @(negedge xtal_clk) start = 1'b1;
        @(negedge xtal_clk) start = 1'b0;
        cycles = 0;
        while (busy && cycles < 6_000_000) begin
            @(negedge xtal_clk);
            cycles++;
        end
        if (busy) begin
            $display("error: %s still busy", name);
            errors++;
        end else if (expect_kind == EXPECT_FAIL && (!failed || done || out_of_range || trim != previous)) begin
            $display("error: %s done=%b failed=%b out_of_range=%b trim=%0d, expected a failure and %0d",
                     name, done, failed, out_of_range, trim, previous);
            errors++;
        end else if (expect_kind != EXPECT_FAIL
                     && (!done || failed || out_of_range != (expect_kind == EXPECT_RANGE) || int'(trim) != expect_code)) begin
            $display("error: %s done=%b failed=%b out_of_range=%b trim=%0d, expected code %0d",
                     name, done, failed, out_of_range, trim, expect_code);
            errors++;
        end else begin
            $display("%-16s trim=%0d done=%b failed=%b out_of_range=%b cycles=%0d", name, trim, done, failed, out_of_range, cycles);
        end
        if (cal_override || cal_write) begin
            $display("error: %s left the override or the write on", name);
            errors++;
        end
    endtask

    initial begin
        part(21000.0, 0.0, 0.0, 0, 23);
        domain_on = 1'b1;
        #4000 rst_n = 1'b1;
        #1000;

        // parts of tests/cases, each trimmed at production to the code that the procedure keeps
        part(21000.0, 0.0, 0.0, 0, 23);    calibrate("typical", EXPECT_DONE, 23);
        part(16170.0, 0.3e-6, 0.0, 0, 44); calibrate("slow", EXPECT_DONE, 44);
        part(27930.0, 0.0, 0.0, 0, 6);     calibrate("fast", EXPECT_DONE, 6);
        part(25000.0, 3.7e-6, 0.0, 0, 20); calibrate("delayed", EXPECT_DONE, 20);
        part(21000.0, 0.0, 0.005, 0, 23);  calibrate("bowed_slightly", EXPECT_DONE, 23);
        part(21000.0, 0.0, 0.01, 0, 22);   calibrate("bowed_up", EXPECT_DONE, 22);
        part(21000.0, 0.0, -0.01, 0, 24);  calibrate("bowed_down", EXPECT_DONE, 24);
        part(21000.0, 0.0, 0.0, 0, 23);    chatter = 1;
        calibrate("chatter", EXPECT_DONE, 23);

        // clamped to an end code
        part(13000.0, 0.0, 0.0, 0, 63);    calibrate("narrow", EXPECT_RANGE, 63);
        part(33000.0, 0.0, 0.0, 0, 0);     calibrate("above_range", EXPECT_RANGE, 0);

        // failures keep the production code
        part(21000.0, 0.0, 0.0, 1, 40);    calibrate("reversed", EXPECT_FAIL, 0);
        part(21000.0, 0.0, 0.0, 2, 41);    calibrate("ratio_1.8", EXPECT_FAIL, 0);
        part(0.0, 0.0, 0.0, 0, 23);        calibrate("no_clock", EXPECT_FAIL, 0);
        part(21000.0, 0.0, 0.0, 0, 23);    scale = 2.0;
        calibrate("doubled", EXPECT_FAIL, 0);
        part(21000.0, 0.0, 0.0, 0, 23);    scale = 0.5;
        calibrate("halved", EXPECT_FAIL, 0);
        part(21000.0, 0.0, 0.0, 0, 22);    odd_code_a = 23; odd_scale_a = 0.0;
        calibrate("dead_middle", EXPECT_FAIL, 0);
        part(21000.0, 0.0, 0.0, 0, 22);    odd_code_a = 23; odd_scale_a = 0.997;
        odd_code_b = 24; odd_scale_b = 0.98;
        calibrate("no_bracket", EXPECT_FAIL, 0);
        part(21000.0, 0.0, 0.0, 0, 22);    odd_code_a = 23; odd_scale_a = 0.997;
        odd_code_b = 24; odd_scale_b = 2.0;
        calibrate("double_step", EXPECT_FAIL, 0);
        part(21000.0, 0.0, 0.0, 0, 22);    odd_code_a = 23; odd_scale_a = 0.5;
        calibrate("half_middle", EXPECT_FAIL, 0);
        part(21000.0, 0.0, 0.0, 0, 22);    odd_code_a = 23; odd_scale_a = 31500.0 / 31977.27;
        odd_code_b = 24; odd_scale_b = 32500.0 / 32454.55;
        calibrate("far_from_target", EXPECT_FAIL, 0);
        part(21000.0, 0.0, 0.0, 0, 22);    odd_code_a = 23; odd_scale_a = 31520.0 / 31977.27;
        odd_code_b = 24; odd_scale_b = 32460.0 / 32454.55;
        calibrate("near_the_limit", EXPECT_DONE, 24);

        // domain off and reset during a probe put the latched code back on TRIM
        part(21000.0, 0.0, 0.0, 0, 23);
        @(negedge xtal_clk) start = 1'b1;
        @(negedge xtal_clk) start = 1'b0;
        repeat (2_500_000) @(negedge xtal_clk);
        domain_on = 1'b0;
        #4000 rst_n = 1'b0;
        #1;
        if (trim != 6'd23 || busy || cal_override) begin
            $display("error: reset during a probe left trim=%0d busy=%b override=%b", trim, busy, cal_override);
            errors++;
        end else begin
            $display("%-16s trim=%0d busy=%b", "reset_in_probe", trim, busy);
        end

        $display("sanity_errors = %0d", errors);
        $finish;
    end

endmodule
