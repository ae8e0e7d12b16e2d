module kusnap_cal #(
    parameter int WINDOW       = 2_000_000,
    parameter int SETTLE       = 4096,
    parameter int TARGET_COUNT = 2000,
    parameter int WRITE_CYCLES = 128,
    parameter int DEBOUNCE     = 16
) (
    input  logic       xtal_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       sleep_clk,
    output logic [5:0] cal_code,
    output logic       cal_override,
    output logic       cal_write,
    output logic       busy,
    output logic       done,
    output logic       failed,
    output logic       out_of_range
);

    // a count saturates at about four times the target, and a saturated count is garbled
    localparam int CW = $clog2(TARGET_COUNT) + 2;

    // D(x) = 2772 n63 + x G lies below 2772 * 2.5 * target, and every product stays below 2^(W - 2)
    localparam int DW = $clog2(6930 * TARGET_COUNT + 1);
    localparam int MW = DW > 19 ? DW : 19;
    localparam int W  = CW + 2 * DW + 3;
    localparam int LONGEST = WINDOW > SETTLE ? (WINDOW > WRITE_CYCLES ? WINDOW : WRITE_CYCLES)
                                             : (SETTLE > WRITE_CYCLES ? SETTLE : WRITE_CYCLES);
    localparam int TW = $clog2(LONGEST + 1);
    localparam int DEBOUNCE_BITS = $clog2(DEBOUNCE);

    localparam logic [CW-1:0] TARGET      = CW'(TARGET_COUNT);
    localparam logic [CW-1:0] COUNT_MAX   = '1;
    localparam logic [CW-1:0] FIRST_LOW   = CW'(TARGET_COUNT - TARGET_COUNT * 12 / 100);
    localparam logic [CW-1:0] FIRST_HIGH  = CW'(TARGET_COUNT + TARGET_COUNT * 12 / 100);
    localparam logic [CW-1:0] KEPT_LOW    = CW'(TARGET_COUNT - TARGET_COUNT * 15 / 1000);
    localparam logic [CW-1:0] KEPT_HIGH   = CW'(TARGET_COUNT + TARGET_COUNT * 15 / 1000);
    localparam logic [CW:0]   TWICE_TARGET = (CW+1)'(2 * TARGET_COUNT);

    localparam int MAX_STEPS = 3;

    typedef enum logic [4:0] {
        IDLE,
        SETTLING,
        COUNTING,
        STORE,
        CHECK_FIRST,
        CHECK_ENDS,
        MATH,
        MATH_RUN,
        DIVIDE_LOAD,
        DIVIDE,
        PROBE_HERE,
        CHECK_HERE,
        NEXT,
        CHECK_OTHER,
        CHOOSE,
        WRITE_SETUP,
        WRITE_PULSE,
        WRITE_HOLD,
        FAIL,
        RELEASE
    } state_t;

    typedef enum logic [2:0] {
        PROBE_TRIM,
        PROBE_FIRST,
        PROBE_LAST,
        PROBE_CODE,
        PROBE_NEIGHBOUR
    } probe_t;

    typedef enum logic [2:0] {
        OP_MUL,
        OP_HOLD_A,
        OP_HOLD_B,
        OP_FAIL_POSITIVE,
        OP_FAIL_NEGATIVE,
        OP_END
    } kind_t;

    typedef enum logic [2:0] {
        X_FIRST,
        X_LAST,
        X_SPAN,
        X_ACC,
        X_HOLD_A
    } x_t;

    typedef enum logic [4:0] {
        Y_SHORT,
        Y_SPAN,
        Y_LAST,
        Y_STEP,
        Y_CODE,
        Y_HOLD_B,
        Y_1,
        Y_2,
        Y_3,
        Y_44,
        Y_63,
        Y_126,
        Y_2772,
        Y_5607,
        Y_107_TARGET,
        Y_214_TARGET,
        Y_296604
    } y_t;

    localparam logic [4:0] PROGRAM_INTERPOLATE = 5'd0;
    localparam logic [4:0] PROGRAM_STEP        = 5'd8;

    state_t state;
    probe_t probe;

    logic [TW-1:0] timer;
    logic [CW-1:0] edges;
    logic [CW-1:0] count_first;
    logic [CW-1:0] count_last;
    logic [CW-1:0] count_here;
    logic [CW-1:0] count_other;
    logic [5:0]    code;
    logic [1:0]    steps;
    logic          up;
    logic          clamped;
    logic          accepted;
    logic [4:0]    pc;

    // reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge xtal_clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // sleep clock synchroniser and debounce
    // A level is taken only after DEBOUNCE equal samples, because a slow CLK edge sampled at 32 MHz
    // can toggle the synchroniser more than once and count a period twice.
    logic [1:0]               sleep_sync;
    logic                     sleep_level;
    logic [DEBOUNCE_BITS-1:0] sleep_same;
    logic                     sleep_settled;
    logic                     sleep_rise;

    assign sleep_settled = sleep_same == DEBOUNCE_BITS'(DEBOUNCE - 1);
    assign sleep_rise    = sleep_settled && sleep_sync[1] && !sleep_level;

    always_ff @(posedge xtal_clk or negedge reset_n) begin
        if (!reset_n) begin
            sleep_sync  <= '0;
            sleep_level <= 1'b0;
            sleep_same  <= '0;
        end else begin
            sleep_sync <= {sleep_sync[0], sleep_clk};
            if (sleep_sync[1] == sleep_level) begin
                sleep_same <= '0;
            end else if (sleep_settled) begin
                sleep_level <= sleep_sync[1];
                sleep_same  <= '0;
            end else begin
                sleep_same <= sleep_same + 1'b1;
            end
        end
    end

    // count arithmetic
    logic [CW-1:0] span;
    logic [CW-1:0] shortfall;
    logic [CW-1:0] measured_step;
    logic [5:0]    neighbour;
    logic [5:0]    low_code;
    logic [CW:0]   pair_sum;
    logic          here_nearer;
    logic [CW-1:0] kept_count;
    logic [CW+2:0] twice_last;
    logic [CW+2:0] twice_first;
    logic [CW+2:0] five_first;

    assign span          = count_last - count_first;
    assign shortfall         = TARGET - count_first;
    assign measured_step = up ? count_other - count_here : count_here - count_other;
    assign neighbour     = up ? code + 6'd1 : code - 6'd1;
    assign low_code      = up ? code : neighbour;
    assign pair_sum      = {1'b0, count_here} + {1'b0, count_other};
    assign here_nearer   = up ? pair_sum >= TWICE_TARGET : pair_sum <= TWICE_TARGET;
    assign kept_count    = here_nearer ? count_here : count_other;

    // f(63) / f(0) from 2.0 to 2.5
    assign twice_last  = {2'b00, count_last, 1'b0};
    assign twice_first = {2'b00, count_first, 1'b0};
    assign five_first  = {1'b0, count_first, 2'b00} + (CW+3)'(count_first);

    function automatic logic garbled(input logic [CW-1:0] count);
        garbled = count == '0 || count == COUNT_MAX;
    endfunction

    // programs
    // interpolation: code + 44 = round(num / den), num = 4708 N span, den = 107 N span - 63 P, P = n63 (N - n0),
    // leaves 2 num - 89 den = 5607 P - 107 N span in acc and 2 den in hold_a for the subtraction loop.
    // step check: D(x) = 2772 n63 + x G with G = 63 n0 - 44 span, E = m D(x) D(x + 1) and
    // KN = 296604 n0 n63 span, and the measured step m must satisfy KN <= 2 E <= 4 KN.
    kind_t kind;
    x_t    x_select;
    y_t    y_select;
    logic  clear;
    logic  subtract;

    always_comb begin
        kind     = OP_MUL;
        x_select = X_ACC;
        y_select = Y_1;
        clear    = 1'b1;
        subtract = 1'b0;
        case (pc)
            5'd0:  begin x_select = X_LAST;   y_select = Y_SHORT; end
            5'd1:  begin x_select = X_ACC;    y_select = Y_126;   subtract = 1'b1; end
            5'd2:  begin x_select = X_SPAN;   y_select = Y_214_TARGET; clear = 1'b0; end
            5'd3:  kind = OP_HOLD_A;
            5'd4:  begin x_select = X_LAST;   y_select = Y_SHORT; end
            5'd5:  begin x_select = X_ACC;    y_select = Y_5607;  end
            5'd6:  begin x_select = X_SPAN;   y_select = Y_107_TARGET; clear = 1'b0; subtract = 1'b1; end
            5'd7:  kind = OP_END;

            5'd8:  begin x_select = X_FIRST;  y_select = Y_63;    end
            5'd9:  begin x_select = X_SPAN;   y_select = Y_44;    clear = 1'b0; subtract = 1'b1; end
            5'd10: kind = OP_HOLD_A;
            5'd11: begin x_select = X_HOLD_A; y_select = Y_CODE;  end
            5'd12: begin x_select = X_LAST;   y_select = Y_2772;  clear = 1'b0; end
            5'd13: kind = OP_HOLD_B;
            5'd14: begin x_select = X_HOLD_A; y_select = Y_1;     clear = 1'b0; end
            5'd15: begin x_select = X_ACC;    y_select = Y_HOLD_B; end
            5'd16: begin x_select = X_ACC;    y_select = Y_STEP;  end
            5'd17: kind = OP_HOLD_A;
            5'd18: begin x_select = X_FIRST;  y_select = Y_LAST;  end
            5'd19: begin x_select = X_ACC;    y_select = Y_SPAN;  end
            5'd20: begin x_select = X_ACC;    y_select = Y_296604; end
            5'd21: begin x_select = X_HOLD_A; y_select = Y_2;     clear = 1'b0; subtract = 1'b1; end
            5'd22: kind = OP_FAIL_POSITIVE;
            5'd23: begin x_select = X_ACC;    y_select = Y_2;     end
            5'd24: begin x_select = X_HOLD_A; y_select = Y_3;     clear = 1'b0; end
            5'd25: kind = OP_FAIL_NEGATIVE;
            default: kind = OP_END;
        endcase
    end

    // shared datapath: one adder, shift-add multiply and the subtraction loop
    logic signed [W-1:0] acc;
    logic signed [W-1:0] multiplicand;
    logic signed [W-1:0] hold_a;
    logic [MW-1:0]       hold_b;
    logic [MW-1:0]       multiplier;
    logic                add_subtract;
    logic signed [W-1:0] sum;
    logic signed [W-1:0] x_value;
    logic [MW-1:0]       y_value;

    assign sum = acc + (add_subtract ? ~multiplicand : multiplicand) + W'(add_subtract);

    always_comb begin
        case (x_select)
            X_FIRST:  x_value = W'(count_first);
            X_LAST:   x_value = W'(count_last);
            X_SPAN:   x_value = W'(span);
            X_HOLD_A: x_value = hold_a;
            default:  x_value = acc;
        endcase
        case (y_select)
            Y_SHORT:      y_value = MW'(shortfall);
            Y_SPAN:       y_value = MW'(span);
            Y_LAST:       y_value = MW'(count_last);
            Y_STEP:       y_value = MW'(measured_step);
            Y_CODE:       y_value = MW'(low_code);
            Y_HOLD_B:     y_value = hold_b;
            Y_2:          y_value = MW'(2);
            Y_3:          y_value = MW'(3);
            Y_44:         y_value = MW'(44);
            Y_63:         y_value = MW'(63);
            Y_126:        y_value = MW'(126);
            Y_2772:       y_value = MW'(2772);
            Y_5607:       y_value = MW'(5607);
            Y_107_TARGET: y_value = MW'(107 * TARGET_COUNT);
            Y_214_TARGET: y_value = MW'(214 * TARGET_COUNT);
            Y_296604:     y_value = MW'(296604);
            default:      y_value = MW'(1);
        endcase
    end

    // the datapath needs no reset: every register is loaded before it is read
    always_ff @(posedge xtal_clk) begin
        case (state)
            MATH: begin
                if (kind == OP_MUL) begin
                    multiplicand <= x_value;
                    multiplier   <= y_value;
                    if (clear) acc <= '0;
                end
                if (kind == OP_HOLD_A) hold_a <= acc;
                if (kind == OP_HOLD_B) hold_b <= acc[MW-1:0];
            end
            MATH_RUN: begin
                if (multiplier[0]) acc <= sum;
                multiplicand <= multiplicand <<< 1;
                multiplier   <= multiplier >> 1;
            end
            DIVIDE_LOAD: multiplicand <= hold_a;
            DIVIDE:      if (!acc[W-1] && code != 6'd63) acc <= sum;
            default: ;
        endcase
    end

    always_comb begin
        add_subtract = 1'b1;
        if (state == MATH_RUN) add_subtract = subtract;
    end

    // control
    always_ff @(posedge xtal_clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= IDLE;
            probe        <= PROBE_TRIM;
            timer        <= '0;
            edges        <= '0;
            count_first  <= '0;
            count_last   <= '0;
            count_here   <= '0;
            count_other  <= '0;
            code         <= '0;
            steps        <= '0;
            up           <= 1'b0;
            clamped      <= 1'b0;
            accepted     <= 1'b0;
            pc           <= '0;
            cal_code     <= '0;
            cal_override <= 1'b0;
            cal_write    <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            failed       <= 1'b0;
            out_of_range <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        done         <= 1'b0;
                        failed       <= 1'b0;
                        out_of_range <= 1'b0;
                        clamped      <= 1'b0;
                        accepted     <= 1'b0;
                        busy         <= 1'b1;
                        probe        <= PROBE_TRIM;
                        timer        <= TW'(SETTLE);
                        state        <= SETTLING;
                    end
                end

                // probe
                SETTLING: begin
                    if (timer == '0) begin
                        timer <= TW'(WINDOW - 1);
                        edges <= '0;
                        state <= COUNTING;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                COUNTING: begin
                    if (sleep_rise && edges != COUNT_MAX) edges <= edges + 1'b1;
                    if (timer == '0) state <= STORE;
                    else             timer <= timer - 1'b1;
                end

                STORE: begin
                    case (probe)
                        PROBE_TRIM: state <= CHECK_FIRST;
                        PROBE_FIRST: begin
                            count_first <= edges;
                            if (garbled(edges)) begin
                                state <= FAIL;
                            end else begin
                                cal_code <= 6'd63;
                                probe    <= PROBE_LAST;
                                timer    <= TW'(SETTLE);
                                state    <= SETTLING;
                            end
                        end
                        PROBE_LAST: begin
                            count_last <= edges;
                            state      <= CHECK_ENDS;
                        end
                        PROBE_CODE: begin
                            count_here <= edges;
                            state      <= CHECK_HERE;
                        end
                        default: begin
                            count_other <= edges;
                            state       <= CHECK_OTHER;
                        end
                    endcase
                end

                // the code already on TRIM was trimmed within 1.5 % and drifts at most 10 %
                CHECK_FIRST: begin
                    if (edges < FIRST_LOW || edges > FIRST_HIGH) begin
                        state <= FAIL;
                    end else begin
                        cal_override <= 1'b1;
                        cal_code     <= 6'd0;
                        probe        <= PROBE_FIRST;
                        timer        <= TW'(SETTLE);
                        state        <= SETTLING;
                    end
                end

                // end codes
                CHECK_ENDS: begin
                    if (garbled(count_last) || count_last <= count_first) begin
                        state <= FAIL;
                    end else if ((CW+3)'(count_last) < twice_first || twice_last > five_first) begin
                        state <= FAIL;
                    end else if (TARGET < count_first) begin
                        clamped  <= 1'b1;
                        cal_code <= 6'd0;
                        timer    <= TW'(WRITE_CYCLES - 1);
                        state    <= WRITE_SETUP;
                    end else if (TARGET > count_last) begin
                        clamped  <= 1'b1;
                        cal_code <= 6'd63;
                        timer    <= TW'(WRITE_CYCLES - 1);
                        state    <= WRITE_SETUP;
                    end else begin
                        pc    <= PROGRAM_INTERPOLATE;
                        state <= MATH;
                    end
                end

                // one program step; a product keeps pc until it is complete, since pc selects its sign
                MATH: begin
                    case (kind)
                        OP_MUL:           state <= MATH_RUN;
                        OP_FAIL_POSITIVE: if (!acc[W-1] && acc != '0) state <= FAIL;
                        OP_FAIL_NEGATIVE: if (acc[W-1]) state <= FAIL;
                        OP_END: begin
                            if (pc == PROGRAM_STEP - 1'b1) state <= DIVIDE_LOAD;
                            else                           state <= CHOOSE;
                        end
                        default: ;
                    endcase
                    if (kind != OP_MUL) pc <= pc + 1'b1;
                end

                MATH_RUN: begin
                    if (multiplier == '0) begin
                        pc    <= pc + 1'b1;
                        state <= MATH;
                    end
                end

                // code + 44 = round(num / den): count the steps of 2 den while 2 num - (89 + 2 code) den >= 0
                DIVIDE_LOAD: begin
                    code  <= 6'd0;
                    state <= DIVIDE;
                end

                DIVIDE: begin
                    if (acc[W-1] || code == 6'd63) state <= PROBE_HERE;
                    else                           code  <= code + 6'd1;
                end

                // the end codes keep their readings
                PROBE_HERE: begin
                    if (code == 6'd0) begin
                        count_here <= count_first;
                        state      <= CHECK_HERE;
                    end else if (code == 6'd63) begin
                        count_here <= count_last;
                        state      <= CHECK_HERE;
                    end else begin
                        cal_code <= code;
                        probe    <= PROBE_CODE;
                        timer    <= TW'(SETTLE);
                        state    <= SETTLING;
                    end
                end

                CHECK_HERE: begin
                    if (garbled(count_here)) begin
                        state <= FAIL;
                    end else if (count_here == TARGET) begin
                        cal_code <= code;
                        timer    <= TW'(WRITE_CYCLES - 1);
                        state    <= WRITE_SETUP;
                    end else begin
                        up    <= count_here < TARGET;
                        steps <= '0;
                        state <= NEXT;
                    end
                end

                // walk toward the target; the end codes bracket it, so the walk never leaves the range
                NEXT: begin
                    if (neighbour == 6'd0) begin
                        count_other <= count_first;
                        state       <= CHECK_OTHER;
                    end else if (neighbour == 6'd63) begin
                        count_other <= count_last;
                        state       <= CHECK_OTHER;
                    end else begin
                        cal_code <= neighbour;
                        probe    <= PROBE_NEIGHBOUR;
                        timer    <= TW'(SETTLE);
                        state    <= SETTLING;
                    end
                end

                CHECK_OTHER: begin
                    if (garbled(count_other) || (up ? count_other <= count_here : count_other >= count_here)) begin
                        state <= FAIL;
                    end else if (up ? count_other >= TARGET : count_other <= TARGET) begin
                        pc    <= PROGRAM_STEP;
                        state <= MATH;
                    end else if (steps == 2'(MAX_STEPS - 1)) begin
                        state <= FAIL;
                    end else begin
                        code       <= neighbour;
                        count_here <= count_other;
                        steps      <= steps + 1'b1;
                        state      <= NEXT;
                    end
                end

                // nearer code, the one read first on a tie, within 1.5 % of the target
                CHOOSE: begin
                    if (kept_count < KEPT_LOW || kept_count > KEPT_HIGH) begin
                        state <= FAIL;
                    end else begin
                        cal_code <= here_nearer ? code : neighbour;
                        timer    <= TW'(WRITE_CYCLES - 1);
                        state    <= WRITE_SETUP;
                    end
                end

                // write: cal_code is steady on the override for WRITE_CYCLES on each side of cal_write
                WRITE_SETUP: begin
                    if (timer == '0) begin
                        cal_write <= 1'b1;
                        timer     <= TW'(WRITE_CYCLES - 1);
                        state     <= WRITE_PULSE;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                WRITE_PULSE: begin
                    if (timer == '0) begin
                        cal_write <= 1'b0;
                        timer     <= TW'(WRITE_CYCLES - 1);
                        state     <= WRITE_HOLD;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                WRITE_HOLD: begin
                    if (timer == '0) begin
                        cal_override <= 1'b0;
                        accepted     <= 1'b1;
                        timer        <= TW'(WRITE_CYCLES - 1);
                        state        <= RELEASE;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                FAIL: begin
                    cal_override <= 1'b0;
                    timer        <= TW'(WRITE_CYCLES - 1);
                    state        <= RELEASE;
                end

                // busy falls once the latched code has had time to reach TRIM
                RELEASE: begin
                    if (timer == '0) begin
                        busy         <= 1'b0;
                        done         <= accepted;
                        failed       <= !accepted;
                        out_of_range <= accepted && clamped;
                        state        <= IDLE;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
