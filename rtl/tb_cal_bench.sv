// The recalibration engine and its latch bank around the behavioural model of the timer. One case a run,
// named by +case; the part is the model's plusargs. The bench checks what it can see alone and prints
// the rest for bench/cal_bench.py to judge against the model's own sweep.
`timescale 1ns / 1ps

module tb_cal_bench;
    localparam real XTAL_HALF_NS = 15.625;
    localparam int  CALIBRATION_CYCLES = 16_000_000;

    logic       xtal_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       por_load = 1'b0;
    logic       domain_on = 1'b0;
    string      garble;
    int         mode = 0;
    logic       stuck = 1'b0;
    logic       pulse = 1'b0;
    logic       halved = 1'b0;
    logic       glitch = 1'b0;
    logic [5:0] prod_code;
    logic [5:0] cal_code;
    logic       cal_override;
    logic       cal_write;
    logic       busy;
    logic       done;
    logic       failed;
    logic       out_of_range;
    logic [5:0] trim;
    logic       clk;
    logic       sleep_clk;

    kusnap_model timer (.en(1'b1), .trim(trim), .clk(clk));

    // garbled sleep clocks: the level shifter's output stuck low, a pulse on both edges of CLK (every count
    // doubled), a divided clock (every count halved), and two 40 ns pulses after each edge for the debounce
    always @(clk) begin
        pulse = 1'b1;
        #1000 pulse = 1'b0;
    end

    always @(posedge clk) halved = ~halved;

    always @(clk) repeat (4) #40 glitch = ~glitch;

    always_comb begin
        case (mode)
            1:       sleep_clk = clk & ~stuck;
            2:       sleep_clk = pulse;
            3:       sleep_clk = halved;
            4:       sleep_clk = clk ^ glitch;
            default: sleep_clk = clk;
        endcase
    end

    kusnap_cal engine (.*);

    kusnap_trim_latch bank (.*);

    always #(XTAL_HALF_NS) xtal_clk = ~xtal_clk;

    int errors = 0;
    string case_name;
    int production;

    // a probe code reaches TRIM only while busy, and cal_code holds through the write
    logic [5:0] written;

    always @(posedge xtal_clk) begin
        if (cal_write && cal_code != written) begin
            $display("error: cal_code moved from %0d to %0d during the write", written, cal_code);
            errors++;
        end
        written <= cal_code;
        if (cal_override && domain_on && !busy) begin
            $display("error: override without busy at code %0d", cal_code);
            errors++;
        end
        if (trim != bank.latched && !busy) begin
            $display("error: trim %0d differs from the latched %0d while not busy", trim, bank.latched);
            errors++;
        end
    end

    // clk edges while busy, and the codes that trim held meanwhile, for the sweep to check
    int busy_edges = 0;
    realtime segment_start;
    logic [5:0] segment_code;
    logic busy_seen = 1'b0;

    always @(posedge clk) if (busy) busy_edges++;

    always @(trim or busy) begin
        if (busy_seen && (trim != segment_code || !busy))
            $display("segment code %0d from_ns %.3f to_ns %.3f", segment_code, segment_start, $realtime);
        busy_seen = busy;
        segment_code = trim;
        segment_start = $realtime;
    end

    task automatic calibrate(input string name);
        int cycles;
        @(negedge xtal_clk) start = 1'b1;
        @(negedge xtal_clk) start = 1'b0;
        cycles = 0;
        while ((busy || cycles == 0) && cycles < CALIBRATION_CYCLES) begin
            @(negedge xtal_clk);
            cycles++;
        end
        if (busy) begin
            $display("error: %s still busy after %0d cycles", name, cycles);
            errors++;
        end
        if (cal_override || cal_write) begin
            $display("error: %s left the override or the write on", name);
            errors++;
        end
        $display("result %s done %0d failed %0d out_of_range %0d trim %0d latched %0d", name, done, failed,
                 out_of_range, trim, bank.latched);
    endtask

    task automatic power_up();
        por_load = 1'b1;
        #100 por_load = 1'b0;
        #100 domain_on = 1'b1;
        #4000 rst_n = 1'b1;
        #1000;
    endtask

    initial begin
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_cal_bench: no +case");
        if (!$value$plusargs("production=%d", production)) $fatal(1, "tb_cal_bench: no +production");
        if (!$value$plusargs("garble=%s", garble)) garble = "none";
        case (garble)
            "none":    mode = 0;
            "stuck":   mode = 1;
            "double":  mode = 2;
            "half":    mode = 3;
            "chatter": mode = 4;
            default:   $fatal(1, "tb_cal_bench: no garble mode %s", garble);
        endcase
        prod_code = 6'(production);
        power_up();

        if (garble == "stuck") begin
            // the level shifter sticks while code 0 is probed, so that count is zero
            fork
                calibrate(case_name);
                begin
                    wait (busy && cal_override && cal_code == 6'd0);
                    stuck = 1'b1;
                    wait (cal_code != 6'd0 || !busy);
                    stuck = 1'b0;
                end
            join
        end else if (case_name == "domain_off") begin
            // the 1.8 V domain goes down during the probe of code 63, and comes back a millisecond later
            @(negedge xtal_clk) start = 1'b1;
            @(negedge xtal_clk) start = 1'b0;
            wait (busy && trim == 6'd63);
            #10_000_000;
            domain_on = 1'b0;
            #4000 rst_n = 1'b0;
            #1;
            $display("off trim %0d latched %0d busy %0d", trim, bank.latched, busy);
            if (trim != prod_code || bank.latched != prod_code) begin
                $display("error: with the domain off trim reads %0d, not the production code %0d", trim, prod_code);
                errors++;
            end
            repeat (32_000) begin
                @(negedge xtal_clk);
                if (trim != prod_code) begin
                    $display("error: trim moved to %0d while the domain was off", trim);
                    errors++;
                end
            end
            domain_on = 1'b1;
            #4000 rst_n = 1'b1;
            #1000;
            calibrate(case_name);
        end else begin
            calibrate(case_name);
        end

        $display("busy_edges = %0d", busy_edges);
        $display("bench_errors = %0d", errors);
        $finish;
    end
endmodule
