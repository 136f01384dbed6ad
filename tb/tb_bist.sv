// Self-test controller around the macro model

`timescale 1ns / 1ps

// One controller with its own model copy; bist_model_select comes from the bench's run folder
module bist_lane #(
    parameter int MODEL = 0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bist_start,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    output logic        ram_en,
    output logic        ram_we,
    output logic [3:0]  ram_a,
    output logic [15:0] ram_d,
    output logic [15:0] ram_q,
    output logic        bist_busy,
    output logic        bist_done,
    output logic        bist_fail
);

    sonde_bist controller (
        .clk, .rst_n, .bist_start, .en, .we, .a, .d,
        .ram_en, .ram_we, .ram_a, .ram_d, .ram_q,
        .bist_busy, .bist_done, .bist_fail
    );

    bist_model_select #(.MODEL(MODEL)) ram (
        .CLK(clk), .EN(ram_en), .WE(ram_we), .SLEEP(1'b0), .A(ram_a), .D(ram_d), .Q(ram_q)
    );

endmodule

module tb_bist #(
    parameter int MODELS = 1,
    parameter int CYCLE_LIMIT = 2000
);

    localparam logic [15:0] FUNCTIONAL_BASE = 16'hA5C3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bist_start = 1'b0;
    logic en = 1'b0;
    logic we = 1'b0;
    logic [3:0] a = 4'd0;
    logic [15:0] d = 16'd0;

    logic        ram_en [MODELS];
    logic        ram_we [MODELS];
    logic [3:0]  ram_a [MODELS];
    logic [15:0] ram_d [MODELS];
    logic [15:0] ram_q [MODELS];
    logic        busy [MODELS];
    logic        done [MODELS];
    logic        fail [MODELS];

    int done_cycle [MODELS];
    int fail_cycle [MODELS];

    for (genvar model = 0; model < MODELS; model++) begin : g_lane
        bist_lane #(.MODEL(model)) lane (
            .clk, .rst_n, .bist_start, .en, .we, .a, .d,
            .ram_en(ram_en[model]), .ram_we(ram_we[model]), .ram_a(ram_a[model]),
            .ram_d(ram_d[model]), .ram_q(ram_q[model]),
            .bist_busy(busy[model]), .bist_done(done[model]), .bist_fail(fail[model])
        );
    end

    always #10 clk = ~clk;

    function automatic bit all_done();
        for (int model = 0; model < MODELS; model++) begin
            if (!done[model]) return 1'b0;
        end
        return 1'b1;
    endfunction

    // write and read back every word through the functional leg of model 0
    task automatic functional_pass(input string phase, input bit inverse);
        logic [15:0] value;
        for (int word = 0; word < 16; word++) begin
            @(negedge clk);
            value = (FUNCTIONAL_BASE ^ 16'(word)) ^ {16{inverse}};
            en = 1'b1;
            we = 1'b1;
            a = 4'(word);
            d = value;
        end
        for (int word = 0; word < 16; word++) begin
            @(negedge clk);
            if (word > 0) $display("functional phase=%s inverse=%0d word=%0d read=%h", phase, inverse, word - 1, ram_q[0]);
            en = 1'b1;
            we = 1'b0;
            a = 4'(word);
            d = 16'd0;
        end
        @(negedge clk);
        $display("functional phase=%s inverse=%0d word=15 read=%h", phase, inverse, ram_q[0]);
        en = 1'b0;
    endtask

    initial begin
        // hold reset for three cycles
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        $display("bench models=%0d cycle_limit=%0d", MODELS, CYCLE_LIMIT);

        // functional leg after reset
        functional_pass("reset", 1'b0);
        functional_pass("reset", 1'b1);

        // start every controller together and trace model 0
        // Keep bist_start high to the end, so that a controller that restarts on a held start
        // shows in the held lines and the functional reads that follow.
        @(negedge clk);
        bist_start = 1'b1;
        @(negedge clk);
        for (int model = 0; model < MODELS; model++) begin
            done_cycle[model] = -1;
            fail_cycle[model] = -1;
        end
        for (int cycle = 0; cycle < CYCLE_LIMIT; cycle++) begin
            if (busy[0]) $display("trace en=%0d we=%0d a=%h d=%h", ram_en[0], ram_we[0], ram_a[0], ram_d[0]);
            for (int model = 0; model < MODELS; model++) begin
                if (done[model] && done_cycle[model] < 0) done_cycle[model] = cycle;
                if (fail[model] && fail_cycle[model] < 0) fail_cycle[model] = cycle;
            end
            if (all_done()) break;
            @(negedge clk);
        end
        for (int model = 0; model < MODELS; model++) begin
            $display("verdict model=%0d done=%0d fail=%0d cycles=%0d fail_cycle=%0d",
                     model, done[model], fail[model], done_cycle[model], fail_cycle[model]);
        end

        // functional leg with the controller done
        functional_pass("done", 1'b0);
        functional_pass("done", 1'b1);

        // done and fail hold until the next start
        for (int model = 0; model < MODELS; model++) begin
            $display("held model=%0d done=%0d fail=%0d busy=%0d", model, done[model], fail[model], busy[model]);
        end
        $display("end of bench");
        $finish;
    end

endmodule
