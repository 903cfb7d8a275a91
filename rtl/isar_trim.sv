`timescale 1ns / 1ps

module isar_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       pg,
    input  logic [3:0] fuse,
    output logic [3:0] trim,
    output logic [3:0] code,
    output logic       done
);

    logic       pg_meta;
    logic       pg_sync;
    logic [3:0] trial;
    logic [3:0] probe;
    logic [1:0] wait_count;
    logic [3:0] decided;

    // pg synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pg_meta <= 1'b0;
            pg_sync <= 1'b0;
        end else begin
            pg_meta <= pg;
            pg_sync <= pg_meta;
        end
    end

    // pg high means the threshold lies below the forced domain, so the trial bit stays set
    assign decided = pg_sync ? trial : (trial & ~probe);

    // search, msb first
    // Each bit waits two clocks after its trial is applied, so the decision reads a pg that the
    // synchroniser sampled one full period after the trial reached the string.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trial      <= 4'b0000;
            probe      <= 4'b0000;
            wait_count <= 2'd0;
            code       <= 4'b0000;
            done       <= 1'b0;
        end else if (!test) begin
            trial      <= 4'b0000;
            probe      <= 4'b0000;
            wait_count <= 2'd0;
            done       <= 1'b0;
        end else if (!done) begin
            if (probe == 4'b0000) begin
                trial      <= 4'b1000;
                probe      <= 4'b1000;
                wait_count <= 2'd0;
            end else if (wait_count != 2'd2) begin
                wait_count <= wait_count + 2'd1;
            end else begin
                wait_count <= 2'd0;
                probe      <= probe >> 1;
                if (probe == 4'b0001) begin
                    trial <= decided;
                    code  <= decided;
                    done  <= 1'b1;
                end else begin
                    trial <= decided | (probe >> 1);
                end
            end
        end
    end

    assign trim = test ? trial : fuse;

endmodule
