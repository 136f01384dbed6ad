// sonde-ram model random read and write testbench

`timescale 1ns / 1ps

module sonde_ram_model_random_tb;

    parameter int CYCLES = 100000;
    parameter int SEED = 1;
    parameter real VDD_V = 1.2;

    localparam real CYCLE_NS = 20.0;
    localparam real INPUT_DELAY_NS = 2.0;
    localparam real SAMPLE_NS = 19.0;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic we = 1'b0;
    logic sleep = 1'b0;
    logic tsel = 1'b0;
    logic [3:0] address = '0;
    logic [15:0] data = '0;
    logic [15:0] q;
    real vdd = VDD_V;
    real vref = VDD_V - 0.12;
    real vss = 0.0;

    sonde_ram_model dut (
        .CLK(clk), .EN(en), .WE(we), .SLEEP(sleep), .TSEL(tsel), .A(address), .D(data), .Q(q),
        .VREF(vref), .VDD(vdd), .VSS(vss)
    );

    logic [15:0] reference [16];
    logic [15:0] expected;
    logic read_pending;
    int seed = SEED;
    int writes = 0;
    int reads = 0;
    int checked = 0;
    int sleeps = 0;
    int wakes = 0;
    int idles = 0;
    int mode_changes = 0;
    int chain_reads = 0;
    int errors = 0;
    int choice;

    always #(CYCLE_NS / 2) clk = ~clk;

    task automatic choose();
        logic waking;
        waking = sleep;
        choice = $unsigned($random(seed)) % 16;
        sleep = 1'b0;
        if (waking) begin
            // the wake cycle, with a write that the late SLEEP register must block
            en = 1'b1;
            we = 1'b1;
            address = $random(seed);
            data = $random(seed);
            wakes++;
        end else if (choice < 7) begin
            en = 1'b1;
            we = 1'b0;
            address = $random(seed);
            expected = reference[address];
            reads++;
            if (tsel) chain_reads++;
        end else if (choice < 13) begin
            en = 1'b1;
            we = 1'b1;
            address = $random(seed);
            data = $random(seed);
            reference[address] = data;
            writes++;
        end else if (choice < 15) begin
            // TSEL may change only here, with EN low
            en = 1'b0;
            we = 1'b0;
            idles++;
            if ($unsigned($random(seed)) % 4 == 0) begin
                tsel = ~tsel;
                mode_changes++;
            end
        end else begin
            // a sleep cycle, with a write that it must block
            en = 1'b1;
            we = 1'b1;
            sleep = 1'b1;
            address = $random(seed);
            data = $random(seed);
            sleeps++;
        end
        read_pending = en && !we && !sleep && !waking;
    endtask

    initial begin
        read_pending = 1'b0;

        // fill every word first, so each read has a known answer
        for (int word = 0; word < 16; word++) begin
            en = 1'b1;
            we = 1'b1;
            address = word[3:0];
            data = $random(seed);
            reference[word] = data;
            @(posedge clk);
            #(INPUT_DELAY_NS);
        end

        // random cycles; each read is checked just before the edge that follows it, while the
        // next cycle's inputs are already set
        choose();
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            logic was_read;
            logic [15:0] answer;
            logic [3:0] word;
            @(posedge clk);
            was_read = read_pending;
            answer = expected;
            word = address;
            #(INPUT_DELAY_NS);
            if (cycle + 1 < CYCLES) choose();
            else begin
                en = 1'b0;
                read_pending = 1'b0;
            end
            #(SAMPLE_NS - INPUT_DELAY_NS);
            if (was_read) begin
                checked++;
                if (q !== answer) begin
                    errors++;
                    if (errors <= 10) $display("error: cycle %0d read word %0d as %h, expected %h", cycle, word, q, answer);
                end
            end
        end
        $display("random_cycles = %0d", CYCLES);
        $display("random_reads_checked = %0d", checked);
        $display("random_writes = %0d", writes);
        $display("random_idle = %0d", idles);
        $display("random_sleep = %0d", sleeps);
        $display("random_wake = %0d", wakes);
        $display("random_tsel_changes = %0d", mode_changes);
        $display("random_reads_chain = %0d", chain_reads);
        $display("random_errors = %0d", errors);
        $finish;
    end

endmodule
