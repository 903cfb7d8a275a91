`timescale 1ns / 1ps

module isar_trim_reset;

    localparam real PERIOD = 20.0;
    localparam int POWER_UP_CLOCKS = 5;
    localparam int RESET_CLOCKS = 6;
    localparam int MISSION_CLOCKS = 8;
    localparam int SEARCH_CLOCKS = 20;
    localparam int SEED = 7;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test;
    logic       pg;
    logic [3:0] fuse;
    logic [3:0] trim;
    logic [3:0] code;
    logic       done;

    integer seed = SEED;
    bit     checking = 1'b0;
    bit     pg_settled = 1'b0;
    int     unknown = 0;
    int     samples = 0;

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

    function automatic logic random_bit(input bit allow_x);
        int pick;
        pick = $unsigned($random(seed)) % (allow_x ? 3 : 2);
        return pick == 2 ? 1'bx : pick[0];
    endfunction

    function automatic int unknown_bits(input logic [8:0] outputs);
        int count = 0;
        for (int i = 0; i < 9; i++)
            if ($isunknown(outputs[i]))
                count++;
        return count;
    endfunction

    task automatic sample();
        unknown += unknown_bits({trim, code, done});
        samples++;
    endtask

    // every output bit, mid-period
    always @(negedge clk)
        if (checking)
            sample();

    // pg from the comparator, asynchronous to the clock
    always begin
        #(PERIOD * 0.37);
        pg = random_bit(!pg_settled);
    end

    initial begin
        // power-up: reset and inputs undefined, clock already running
        // Keep the test pin unknown until reset, because a known low would clear the search state
        // through its own branch and hide a flop that the reset misses.
        rst_n = 1'bx;
        test  = 1'bx;
        fuse  = 4'bxxxx;
        repeat (POWER_UP_CLOCKS) begin
            @(posedge clk);
            #(PERIOD / 4);
            fuse = {random_bit(1'b1), random_bit(1'b1), random_bit(1'b1), random_bit(1'b1)};
        end

        // Assert reset away from a clock edge and check at once, because the flops clear
        // asynchronously. The fuses and the test pin become valid with it.
        #(PERIOD * 0.4);
        rst_n = 1'b0;
        test  = 1'b0;
        fuse  = 4'b1010;
        #1;
        sample();
        checking = 1'b1;

        // inputs toggling under reset
        repeat (RESET_CLOCKS) begin
            @(posedge clk);
            #(PERIOD / 4);
            test = random_bit(1'b0);
            fuse = $random(seed);
        end

        // release mid-period with the comparator settled and the part in mission mode
        pg_settled = 1'b1;
        @(posedge clk);
        #(PERIOD / 4);
        test = 1'b0;
        @(negedge clk);
        #(PERIOD / 10);
        rst_n = 1'b1;

        // mission mode, fuses changing
        repeat (MISSION_CLOCKS) begin
            @(posedge clk);
            #(PERIOD / 4);
            fuse = $random(seed);
        end

        // one search, then back to mission mode
        @(posedge clk);
        #(PERIOD / 4);
        test = 1'b1;
        repeat (SEARCH_CLOCKS) @(posedge clk);
        #(PERIOD / 4);
        test = 1'b0;
        repeat (MISSION_CLOCKS) @(posedge clk);

        @(negedge clk);
        #1;
        checking = 1'b0;
        $display("reset test: %0d samples of 9 output bits", samples);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
