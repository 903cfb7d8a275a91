`timescale 1ns / 1ps

module isar_trim_search;

`include "isar_model_params.svh"

    localparam real TESTER_PERIOD = 4000.0;
    localparam int SEARCH_CLOCKS = 13;
    localparam int HOLD_CLOCKS = 3;
    localparam int SETTLE_CLOCKS = 2;

    localparam real V_TARGET = 1.750;
    localparam real V_FORCE = V_TARGET + LSB_V / 2;
    localparam int NOMINAL_CODE = 8;

    // The model steps every 10 ns from t = 0, so the clock runs 5 ns off that grid and power-good
    // never changes at the instant the synchroniser samples it.
    localparam real STEP = 10.0;
    localparam real CLOCK_SKEW = STEP / 2;

    // The fastest clock the search allows is three comparator delays a period, so the second pass
    // runs at three times the slower of the fitted delays, on the model's step grid.
    localparam real SLOWEST_DELAY_NS = 1e9 * ((RISE_DELAY_S > FALL_DELAY_S) ? RISE_DELAY_S : FALL_DELAY_S);
    localparam real FASTEST_PERIOD = 2 * STEP * $ceil(3.0 * SLOWEST_DELAY_NS / (2 * STEP));

    // Each part's rising threshold at code c lies (c - part_code) lsb from the forced domain, so x.5
    // puts the forced domain midway between two codes, x.1 and x.9 a tenth of an lsb from a decision,
    // and -3.5 and 18.5 lie outside the trim range.
    localparam int PARTS = 14;
    function automatic real part_code(input int index);
        case (index)
            0:       return 0.5;
            1:       return 4.5;
            2:       return 8.5;
            3:       return 15.5;
            4:       return 0.1;
            5:       return 4.9;
            6:       return 7.9;
            7:       return 8.1;
            8:       return 11.5;
            9:       return 14.9;
            10:      return 2.5;
            11:      return 12.1;
            12:      return -3.5;
            default: return 18.5;
        endcase
    endfunction

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test;
    logic [3:0] fuse;
    logic [3:0] trim;
    logic [3:0] code;
    logic       done;

    real  period = TESTER_PERIOD;
    int   part = 0;
    int   failures = 0;

    logic [PARTS-1:0] pg_part;
    wire              pg = pg_part[part];

    isar_trim dut (
        .clk  (clk),
        .rst_n(rst_n),
        .test (test),
        .pg   (pg),
        .fuse (fuse),
        .trim (trim),
        .code (code),
        .done (done)
    );

    // one model a part, each with the tester forcing its domain and the logic's trim on its string
    for (genvar index = 0; index < PARTS; index++) begin : parts
        real vdd;
        real i_shunt;
        real p_port;

        isar_model #(
            .STEP_NS      (STEP),
            .V_START      (V_FORCE),
            .RISE_OFFSET_V(V_FORCE - RISE_V - (part_code(index) - NOMINAL_CODE) * LSB_V)
        ) model (
            .p_av_dbm  (-20.0),
            .r_load    (1e12),
            .load_gated(1'b1),
            .limen     (1'b1),
            .test      (test),
            .trim      (trim),
            .force_en  (1'b1),
            .v_force   (V_FORCE),
            .vdd       (vdd),
            .i_shunt   (i_shunt),
            .p_port    (p_port),
            .pg        (pg_part[index])
        );
    end

    initial begin
        #(CLOCK_SKEW);
        forever #(period / 2) clk = ~clk;
    end

    // highest code whose rising threshold lies at or below the forced domain, else code 0
    function automatic int ideal_code(input int index);
        int best = 0;
        for (int candidate = 0; candidate < 16; candidate++)
            if (candidate <= part_code(index))
                best = candidate;
        return best;
    endfunction

    task automatic expect_equal(input string what, input int seen, input int wanted);
        if (seen !== wanted) begin
            failures++;
            $display("mismatch: %s is %0d, expected %0d (part %0d, clock %.0f ns)", what, seen, wanted,
                     part, period);
        end
    endtask

    task automatic expect_bit(input string what, input logic seen, input logic wanted);
        if (seen !== wanted) begin
            failures++;
            $display("mismatch: %s is %b, expected %b (part %0d, clock %.0f ns)", what, seen, wanted, part,
                     period);
        end
    endtask

    task automatic mission_check(input logic [3:0] burnt);
        fuse = burnt;
        #1;
        expect_equal("trim in mission mode", trim, burnt);
    endtask

    task automatic search_part(input int index);
        int wanted;

        part = index;
        wanted = ideal_code(index);
        fuse = 4'b0000;
        repeat (SETTLE_CLOCKS) @(posedge clk);

        // search
        #(period / 4);
        test = 1'b1;
        repeat (SEARCH_CLOCKS - 1) @(posedge clk);
        #(period / 4);
        expect_bit("done one clock before the end", done, 1'b0);
        @(posedge clk);
        #(period / 4);
        expect_bit("done", done, 1'b1);
        expect_equal("code", code, wanted);
        $display("part %0d (needs %.1f lsb), clock %.0f ns: code %0d, expected %0d", index, part_code(index),
                 period, code, wanted);

        // code held while the tester reads it
        repeat (HOLD_CLOCKS) begin
            @(posedge clk);
            #(period / 4);
            expect_bit("done held", done, 1'b1);
            expect_equal("code held", code, wanted);
            expect_equal("trim during test", trim, wanted);
        end

        // fuses burnt with the code, then any other value
        test = 1'b0;
        mission_check(code);
        mission_check(~code);
    endtask

    initial begin
        rst_n = 1'b0;
        test = 1'b0;
        fuse = 4'b0000;
        repeat (SETTLE_CLOCKS) @(posedge clk);
        #(period / 4);
        rst_n = 1'b1;

        // mission mode before any search
        for (int value = 0; value < 16; value++)
            mission_check(value[3:0]);

        for (int index = 0; index < PARTS; index++)
            search_part(index);

        period = FASTEST_PERIOD;
        for (int index = 0; index < PARTS; index++)
            search_part(index);

        $display("search test: %0d parts on the model, comparator delays %.0f and %.0f ns, clocks %.0f and %.0f ns",
                 PARTS, 1e9 * RISE_DELAY_S, 1e9 * FALL_DELAY_S, TESTER_PERIOD, FASTEST_PERIOD);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
