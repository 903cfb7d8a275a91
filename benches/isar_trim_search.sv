`timescale 1ns / 1ps

module isar_trim_search;

    localparam real PERIOD = 4000.0;
    localparam int SEARCH_CLOCKS = 13;
    localparam int HOLD_CLOCKS = 3;
    localparam int SETTLE_CLOCKS = 2;

    localparam real LSB = 0.008;
    localparam real V_TARGET = 1.750;
    localparam real V_FORCE = V_TARGET + LSB / 2;
    localparam int NOMINAL_CODE = 8;

    // comparator delays fitted by the model bench at tt, after a large step
    localparam real FITTED_RISE = 64.0;
    localparam real FITTED_FALL = 141.0;

    // The slowest comparator the clock allows is a third of its period, for both edges, because
    // half an lsb of overdrive slows it well past the fitted delays (about 0.9 us at ss).
    localparam real LIMIT_DELAY = PERIOD / 3.0;

    localparam real STEP = 10.0;

    localparam int PARTS = 14;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test;
    logic       pg = 1'b0;
    logic [3:0] fuse;
    logic [3:0] trim;
    logic [3:0] code;
    logic       done;

    real v_domain = V_FORCE;
    real v_untrimmed = V_TARGET;
    real rise_delay = FITTED_RISE;
    real fall_delay = FITTED_FALL;
    real high_for = 0.0;
    real low_for = 0.0;

    int failures = 0;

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

    always #(PERIOD / 2) clk = ~clk;

    // parts' rising thresholds at code 8, in volts
    function automatic real part_threshold(input int part);
        case (part)
            0:       return 1.8140;
            1:       return 1.7820;
            2:       return 1.7500;
            3:       return 1.6940;
            4:       return 1.8110;
            5:       return 1.8035;
            6:       return 1.7625;
            7:       return 1.7532;
            8:       return 1.7463;
            9:       return 1.7390;
            10:      return 1.7210;
            11:      return 1.7005;
            12:      return 1.8300;
            default: return 1.6800;
        endcase
    endfunction

    function automatic real threshold(input real untrimmed, input int trim_code);
        return untrimmed + (trim_code - NOMINAL_CODE) * LSB;
    endfunction

    // highest code whose rising threshold lies at or below the forced domain, else code 0
    function automatic int ideal_code(input real untrimmed);
        int best = 0;
        for (int candidate = 0; candidate < 16; candidate++)
            if (threshold(untrimmed, candidate) <= V_FORCE)
                best = candidate;
        return best;
    endfunction

    // comparator on the string, hysteresis held off by the test pin
    // Step halfway between clock edges, so that pg never changes at the instant the synchroniser
    // samples it and the result does not hang on the simulator's event order.
    initial begin
        #(STEP / 2);
        forever begin
            if (v_domain > threshold(v_untrimmed, int'(trim))) begin
                high_for += STEP;
                low_for = 0.0;
            end else begin
                low_for += STEP;
                high_for = 0.0;
            end
            if (!pg && high_for >= rise_delay)
                pg = 1'b1;
            else if (pg && low_for >= fall_delay)
                pg = 1'b0;
            #(STEP);
        end
    end

    task automatic expect_equal(input string what, input int seen, input int wanted);
        if (seen !== wanted) begin
            failures++;
            $display("mismatch: %s is %0d, expected %0d (part at %.4f V, delays %.0f and %.0f ns)",
                     what, seen, wanted, v_untrimmed, rise_delay, fall_delay);
        end
    endtask

    task automatic expect_bit(input string what, input logic seen, input logic wanted);
        if (seen !== wanted) begin
            failures++;
            $display("mismatch: %s is %b, expected %b (part at %.4f V, delays %.0f and %.0f ns)",
                     what, seen, wanted, v_untrimmed, rise_delay, fall_delay);
        end
    endtask

    task automatic mission_check(input logic [3:0] burnt);
        fuse = burnt;
        #1;
        expect_equal("trim in mission mode", trim, burnt);
    endtask

    task automatic search_part(input int part);
        int wanted;

        v_untrimmed = part_threshold(part);
        wanted = ideal_code(v_untrimmed);
        fuse = 4'b0000;
        repeat (SETTLE_CLOCKS) @(posedge clk);

        // search
        #(PERIOD / 4);
        test = 1'b1;
        repeat (SEARCH_CLOCKS - 1) @(posedge clk);
        #(PERIOD / 4);
        expect_bit("done one clock before the end", done, 1'b0);
        @(posedge clk);
        #(PERIOD / 4);
        expect_bit("done", done, 1'b1);
        expect_equal("code", code, wanted);
        $display("part at %.4f V, delays %.0f and %.0f ns: code %0d, expected %0d, rising threshold %.4f V",
                 v_untrimmed, rise_delay, fall_delay, code, wanted, threshold(v_untrimmed, int'(code)));

        // code held while the tester reads it
        repeat (HOLD_CLOCKS) begin
            @(posedge clk);
            #(PERIOD / 4);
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
        #(PERIOD / 4);
        rst_n = 1'b1;

        // mission mode before any search
        for (int value = 0; value < 16; value++)
            mission_check(value[3:0]);

        for (int part = 0; part < PARTS; part++)
            search_part(part);

        rise_delay = LIMIT_DELAY;
        fall_delay = LIMIT_DELAY;
        for (int part = 0; part < PARTS; part++)
            search_part(part);

        $display("search test: %0d parts at two comparator delays", PARTS);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
