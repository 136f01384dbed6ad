// Self-test controller outputs in and after reset

`timescale 1ns / 1ps

module tb_bist_reset;

    logic clk = 1'b0;
    logic rst_n;
    logic bist_start = 1'b0;
    logic en = 1'b0;
    logic we = 1'b1;
    logic [3:0] a = 4'hA;
    logic [15:0] d = 16'h5A3C;
    logic [15:0] ram_q = 16'hxxxx;

    logic        ram_en;
    logic        ram_we;
    logic [3:0]  ram_a;
    logic [15:0] ram_d;
    logic        bist_busy;
    logic        bist_done;
    logic        bist_fail;

    sonde_bist controller (
        .clk, .rst_n, .bist_start, .en, .we, .a, .d,
        .ram_en, .ram_we, .ram_a, .ram_d, .ram_q,
        .bist_busy, .bist_done, .bist_fail
    );

    task automatic report(input string sample);
        $display("sample=%s ram_en=%b ram_we=%b ram_a=%b ram_d=%b bist_busy=%b bist_done=%b bist_fail=%b",
                 sample, ram_en, ram_we, ram_a, ram_d, bist_busy, bist_done, bist_fail);
    endtask

    initial begin
        // assert reset with the clock stopped
        rst_n = 1'b0;
        #5;
        report("reset_no_clock");

        // clock three cycles in reset
        repeat (6) #10 clk = ~clk;
        #5;
        report("reset_clocked");

        // release reset and clock two more cycles with ram_q still unknown
        rst_n = 1'b1;
        repeat (4) #10 clk = ~clk;
        #5;
        report("released");
        $display("end of bench");
        $finish;
    end

endmodule
