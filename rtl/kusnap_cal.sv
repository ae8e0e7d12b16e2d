module kusnap_cal #(
    parameter int WINDOW       = 2_000_000,
    parameter int SETTLE       = 4096,
    parameter int TARGET_COUNT = 2000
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
    localparam int YW = CW + 16;
    localparam int WW = 3 * CW + 32;
    localparam int TW = $clog2((WINDOW > SETTLE ? WINDOW : SETTLE) + 1);

    localparam logic [CW-1:0] TARGET    = CW'(TARGET_COUNT);
    localparam logic [CW-1:0] COUNT_MAX = '1;

    // period equation constants: 44 base units, 107 = 44 + 63
    localparam logic signed [WW-1:0] NUM_FACTOR  = WW'(4708 * TARGET_COUNT);
    localparam logic signed [WW-1:0] DEN_FACTOR  = WW'(107 * TARGET_COUNT);
    localparam logic signed [YW-1:0] STEP_FACTOR = YW'(44 * 63 * 107);

    typedef enum logic [4:0] {
        IDLE,
        SETTLING,
        COUNTING,
        STORE,
        CHECK_ENDS,
        MATH,
        MATH_DONE,
        DIVIDE_PREP,
        DIVIDE,
        CHOOSE,
        CHECK_MIDDLE,
        CHECK_BRACKET,
        CHECK_STEP,
        CHECK_KEPT,
        ACCEPT,
        WRITE,
        RELEASE,
        FAIL,
        FINISH_DONE,
        FINISH_FAILED
    } state_t;

    typedef enum logic [1:0] {
        PROBE_FIRST,
        PROBE_LAST,
        PROBE_MIDDLE,
        PROBE_NEIGHBOUR
    } probe_t;

    typedef enum logic [1:0] {
        PASS_INTERPOLATE,
        PASS_STEP,
        PASS_KEPT
    } pass_t;

    typedef enum logic [1:0] {
        DEST_KN,
        DEST_DA,
        DEST_DB,
        DEST_PR
    } dest_t;

    typedef enum logic [1:0] {
        OP_LOAD,
        OP_ADD,
        OP_SUB
    } op_t;

    state_t state;
    probe_t probe;
    pass_t  pass;

    logic [TW-1:0] timer;
    logic [CW-1:0] edges;

    logic [CW-1:0] count_first;
    logic [CW-1:0] count_last;
    logic [CW-1:0] count_middle;
    logic [CW-1:0] count_neighbour;
    logic [5:0]    code_middle;
    logic [5:0]    code_neighbour;
    logic [5:0]    code_kept;

    logic signed [WW-1:0] reg_kn;
    logic signed [WW-1:0] reg_da;
    logic signed [WW-1:0] reg_db;
    logic signed [WW-1:0] reg_pr;

    logic [3:0]    step;
    logic          mul_running;
    logic signed [WW-1:0] mul_multiplicand;
    logic [YW-1:0] mul_multiplier;
    logic signed [WW-1:0] mul_product;

    logic [6:0]    pair_code;
    logic [CW+1:0] pair_factor;
    logic [7:0]    quotient;
    logic [2:0]    divide_bit;
    logic          clamped;

    // sleep clock synchroniser and edge detect
    logic [2:0] sleep_sync;
    logic       sleep_rise;

    always_ff @(posedge xtal_clk or negedge rst_n) begin
        if (!rst_n) sleep_sync <= '0;
        else        sleep_sync <= {sleep_sync[1:0], sleep_clk};
    end

    assign sleep_rise = sleep_sync[1] & ~sleep_sync[2];

    // count arithmetic
    logic [CW-1:0] span;
    logic [CW-1:0] below;
    logic [CW-1:0] above;
    logic [CW-1:0] measured_step;
    logic [CW-1:0] error_middle;
    logic [CW-1:0] error_neighbour;
    logic          middle_nearer;

    assign span            = count_last - count_first;
    assign below           = count_middle < count_neighbour ? count_middle : count_neighbour;
    assign above           = count_middle < count_neighbour ? count_neighbour : count_middle;
    assign measured_step   = above - below;
    assign error_middle    = count_middle > TARGET ? count_middle - TARGET : TARGET - count_middle;
    assign error_neighbour = count_neighbour > TARGET ? count_neighbour - TARGET : TARGET - count_neighbour;
    assign middle_nearer   = error_middle <= error_neighbour;

    logic [5:0] neighbour_code;
    assign neighbour_code = count_middle < TARGET ? code_middle + 6'd1 : code_middle - 6'd1;

    // f(63) / f(0) from 2.0 to 2.5
    logic [CW+2:0] twice_last;
    logic [CW+2:0] twice_first;
    logic [CW+2:0] five_first;
    assign twice_last  = {2'b00, count_last, 1'b0};
    assign twice_first = {2'b00, count_first, 1'b0};
    assign five_first  = {1'b0, count_first, 2'b00} + (CW+3)'(count_first);

    function automatic logic garbled(input logic [CW-1:0] count);
        garbled = count == '0 || count == COUNT_MAX;
    endfunction

    // multiply program
    // D(x) = 63 * n63 * (44 + x) - 107 * x * (n63 - n0) is the period equation's denominator at code x,
    // and the predicted step between codes x and x + 1 is KN / (D(x) * D(x + 1)), KN = 296604 * n0 * n63 * (n63 - n0)
    logic signed [WW-1:0] program_x;
    logic signed [YW-1:0] program_y;
    dest_t                program_dest;
    op_t                  program_op;
    logic                 program_last;
    logic [7:0]           pair_next;

    assign pair_next = {1'b0, pair_code} + 8'd1;

    always_comb begin
        program_x    = '0;
        program_y    = '0;
        program_dest = DEST_KN;
        program_op   = OP_LOAD;
        program_last = 1'b0;
        case (step)
            4'd0: begin
                program_x    = NUM_FACTOR;
                program_y    = YW'(span);
                program_dest = DEST_DA;
            end
            4'd1: begin
                program_x    = DEN_FACTOR;
                program_y    = YW'(span);
                program_dest = DEST_DB;
            end
            4'd2: begin
                program_x    = WW'(count_last) * WW'(63);
                program_y    = YW'(TARGET - count_first);
                program_dest = DEST_DB;
                program_op   = OP_SUB;
                program_last = 1'b1;
            end
            4'd3: begin
                program_x    = WW'(count_first);
                program_y    = YW'(count_last);
            end
            4'd4: begin
                program_x    = reg_kn;
                program_y    = YW'(span);
            end
            4'd5: begin
                program_x    = reg_kn;
                program_y    = STEP_FACTOR;
            end
            4'd6: begin
                program_x    = WW'(count_last);
                program_y    = YW'(2772) - YW'(44) * YW'(pair_code);
                program_dest = DEST_DA;
            end
            4'd7: begin
                program_x    = WW'(count_first);
                program_y    = YW'(107) * YW'(pair_code);
                program_dest = DEST_DA;
                program_op   = OP_ADD;
            end
            4'd8: begin
                program_x    = WW'(count_last);
                program_y    = YW'(2772) - YW'(44) * YW'(pair_next);
                program_dest = DEST_DB;
            end
            4'd9: begin
                program_x    = WW'(count_first);
                program_y    = YW'(107) * YW'(pair_next);
                program_dest = DEST_DB;
                program_op   = OP_ADD;
            end
            4'd10: begin
                program_x    = reg_da;
                program_y    = YW'(reg_db);
                program_dest = DEST_PR;
            end
            4'd11: begin
                program_x    = reg_pr;
                program_y    = YW'(pair_factor);
                program_dest = DEST_PR;
                program_last = 1'b1;
            end
            default: ;
        endcase
    end

    // register update after each product
    logic signed [WW-1:0] program_old;
    logic signed [WW-1:0] program_result;

    always_comb begin
        case (program_dest)
            DEST_KN: program_old = reg_kn;
            DEST_DA: program_old = reg_da;
            DEST_DB: program_old = reg_db;
            default: program_old = reg_pr;
        endcase
        case (program_op)
            OP_ADD:  program_result = program_old + mul_product;
            OP_SUB:  program_result = program_old - mul_product;
            default: program_result = mul_product;
        endcase
    end

    always_ff @(posedge xtal_clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            probe           <= PROBE_FIRST;
            pass            <= PASS_INTERPOLATE;
            timer           <= '0;
            edges           <= '0;
            count_first     <= '0;
            count_last      <= '0;
            count_middle    <= '0;
            count_neighbour <= '0;
            code_middle     <= '0;
            code_neighbour  <= '0;
            code_kept       <= '0;
            reg_kn          <= '0;
            reg_da          <= '0;
            reg_db          <= '0;
            reg_pr          <= '0;
            step            <= '0;
            mul_running     <= 1'b0;
            mul_multiplicand <= '0;
            mul_multiplier  <= '0;
            mul_product     <= '0;
            pair_code       <= '0;
            pair_factor     <= '0;
            quotient        <= '0;
            divide_bit      <= '0;
            clamped         <= 1'b0;
            cal_code        <= '0;
            cal_override    <= 1'b0;
            cal_write       <= 1'b0;
            busy            <= 1'b0;
            done            <= 1'b0;
            failed          <= 1'b0;
            out_of_range    <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        done         <= 1'b0;
                        failed       <= 1'b0;
                        out_of_range <= 1'b0;
                        clamped      <= 1'b0;
                        busy         <= 1'b1;
                        cal_override <= 1'b1;
                        cal_code     <= 6'd0;
                        probe        <= PROBE_FIRST;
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
                        PROBE_FIRST: begin
                            count_first <= edges;
                            cal_code    <= 6'd63;
                            probe       <= PROBE_LAST;
                            timer       <= TW'(SETTLE);
                            state       <= SETTLING;
                        end
                        PROBE_LAST: begin
                            count_last <= edges;
                            state      <= CHECK_ENDS;
                        end
                        PROBE_MIDDLE: begin
                            count_middle <= edges;
                            state        <= CHECK_MIDDLE;
                        end
                        default: begin
                            count_neighbour <= edges;
                            state           <= CHECK_BRACKET;
                        end
                    endcase
                end

                // end codes
                CHECK_ENDS: begin
                    if (garbled(count_first) || garbled(count_last) || count_last <= count_first) begin
                        state <= FAIL;
                    end else if ((CW+3)'(count_last) < twice_first || twice_last > five_first) begin
                        state <= FAIL;
                    end else if (TARGET < count_first) begin
                        clamped   <= 1'b1;
                        code_kept <= 6'd0;
                        state     <= ACCEPT;
                    end else if (TARGET > count_last) begin
                        clamped   <= 1'b1;
                        code_kept <= 6'd63;
                        state        <= ACCEPT;
                    end else begin
                        pass  <= PASS_INTERPOLATE;
                        step  <= 4'd0;
                        state <= MATH;
                    end
                end

                // shift-and-add multiplier running the program from step
                MATH: begin
                    if (!mul_running) begin
                        mul_running <= 1'b1;
                        mul_product <= '0;
                        if (program_y < 0) begin
                            mul_multiplicand <= -program_x;
                            mul_multiplier   <= -program_y;
                        end else begin
                            mul_multiplicand <= program_x;
                            mul_multiplier   <= program_y;
                        end
                    end else if (mul_multiplier != '0) begin
                        if (mul_multiplier[0]) mul_product <= mul_product + mul_multiplicand;
                        mul_multiplicand <= mul_multiplicand <<< 1;
                        mul_multiplier   <= mul_multiplier >> 1;
                    end else begin
                        mul_running <= 1'b0;
                        case (program_dest)
                            DEST_KN: reg_kn <= program_result;
                            DEST_DA: reg_da <= program_result;
                            DEST_DB: reg_db <= program_result;
                            default: reg_pr <= program_result;
                        endcase
                        if (program_last) state <= MATH_DONE;
                        else              step  <= step + 1'b1;
                    end
                end

                MATH_DONE: begin
                    case (pass)
                        PASS_INTERPOLATE: state <= DIVIDE_PREP;
                        PASS_STEP:        state <= CHECK_STEP;
                        default:          state <= CHECK_KEPT;
                    endcase
                end

                // code + 44 = round(num / den), as floor((2 num + den) / (2 den)), 8 quotient bits
                DIVIDE_PREP: begin
                    if (reg_db <= 0) begin
                        state <= FAIL;
                    end else begin
                        reg_da     <= (reg_da <<< 1) + reg_db;
                        reg_db     <= reg_db <<< 8;
                        quotient   <= '0;
                        divide_bit <= 3'd7;
                        state      <= DIVIDE;
                    end
                end

                DIVIDE: begin
                    if (reg_da >= reg_db) begin
                        reg_da               <= reg_da - reg_db;
                        quotient[divide_bit] <= 1'b1;
                    end
                    reg_db <= reg_db >>> 1;
                    if (divide_bit == 3'd0) state <= CHOOSE;
                    else                    divide_bit <= divide_bit - 1'b1;
                end

                // the end codes keep their readings, so a neighbour never leaves the range
                CHOOSE: begin
                    if (quotient <= 8'd44) begin
                        code_middle  <= 6'd0;
                        count_middle <= count_first;
                        state        <= CHECK_MIDDLE;
                    end else if (quotient >= 8'd107) begin
                        code_middle  <= 6'd63;
                        count_middle <= count_last;
                        state        <= CHECK_MIDDLE;
                    end else begin
                        code_middle  <= 6'(quotient - 8'd44);
                        cal_code     <= 6'(quotient - 8'd44);
                        probe        <= PROBE_MIDDLE;
                        timer        <= TW'(SETTLE);
                        state        <= SETTLING;
                    end
                end

                CHECK_MIDDLE: begin
                    if (garbled(count_middle)) begin
                        state <= FAIL;
                    end else if (count_middle == TARGET) begin
                        code_kept <= code_middle;
                        state     <= ACCEPT;
                    end else if (neighbour_code == 6'd0 || neighbour_code == 6'd63) begin
                        code_neighbour  <= neighbour_code;
                        count_neighbour <= neighbour_code == 6'd0 ? count_first : count_last;
                        state           <= CHECK_BRACKET;
                    end else begin
                        code_neighbour <= neighbour_code;
                        cal_code       <= neighbour_code;
                        probe          <= PROBE_NEIGHBOUR;
                        timer          <= TW'(SETTLE);
                        state          <= SETTLING;
                    end
                end

                // neighbour checks
                CHECK_BRACKET: begin
                    if (garbled(count_neighbour) || below > TARGET || above < TARGET) begin
                        state <= FAIL;
                    end else begin
                        pair_code   <= {1'b0, code_middle < code_neighbour ? code_middle : code_neighbour};
                        pair_factor <= {2'b00, measured_step};
                        code_kept   <= middle_nearer ? code_middle : code_neighbour;
                        pass        <= PASS_STEP;
                        step        <= 4'd3;
                        state       <= MATH;
                    end
                end

                // KN / 2 <= step * D(x) D(x+1) <= 2 KN
                CHECK_STEP: begin
                    if (reg_kn > (reg_pr <<< 1) || reg_pr > (reg_kn <<< 1)) begin
                        state <= FAIL;
                    end else begin
                        pair_code   <= {1'b0, code_kept};
                        pair_factor <= {middle_nearer ? error_middle : error_neighbour, 2'b00};
                        pass        <= PASS_KEPT;
                        step        <= 4'd3;
                        state       <= MATH;
                    end
                end

                // 4 |n - target| * D(x) D(x+1) <= 3 KN: the kept code within 0.75 of the local step
                CHECK_KEPT: begin
                    if (reg_pr > (reg_kn <<< 1) + reg_kn) state <= FAIL;
                    else                 state <= ACCEPT;
                end

                // the kept code goes on the override a cycle before the write, so TRIM never steps
                ACCEPT: begin
                    cal_code <= code_kept;
                    state    <= WRITE;
                end

                WRITE: begin
                    cal_write <= 1'b1;
                    state     <= RELEASE;
                end

                RELEASE: begin
                    cal_write    <= 1'b0;
                    cal_override <= 1'b0;
                    state        <= FINISH_DONE;
                end

                FAIL: begin
                    cal_override <= 1'b0;
                    state        <= FINISH_FAILED;
                end

                // busy falls once the latched code is back on TRIM
                FINISH_DONE: begin
                    busy         <= 1'b0;
                    done         <= 1'b1;
                    out_of_range <= clamped;
                    state        <= IDLE;
                end

                FINISH_FAILED: begin
                    busy   <= 1'b0;
                    failed <= 1'b1;
                    state  <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
