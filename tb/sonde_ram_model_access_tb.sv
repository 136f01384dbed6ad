// sonde-ram model access testbench

`timescale 1ns / 1ps

module sonde_ram_model_access_tb;

    parameter real T_WL_NS = 1.2;
    parameter real I_READ_UA = 40.0;
    parameter real C_RBL_FF = 40.0;
    parameter real T0_NS = 0.2;
    parameter real TAU_NS = 0.1;
    parameter real V1_V = 1.2;
    parameter real T_Q_NS = 0.1;
    parameter real T_RWL_NS = 1.2;
    parameter real C_RRBL_FF = 40.0;
    parameter real V_M_V = 0.66;
    parameter real T_DET_NS = 0.3;
    parameter int REPLICA_PORTS = 6;
    parameter real T_SAE_CHAIN_NS = 1.6;
    parameter real VDD_V = 1.2;
    parameter int CYCLES = 11;

    localparam real CYCLE_NS = 20.0;
    localparam real FIRST_EDGE_NS = 10.0;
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

    sonde_ram_model #(
        .T_WL_NS(T_WL_NS), .I_READ_UA(I_READ_UA), .C_RBL_FF(C_RBL_FF),
        .T0_NS(T0_NS), .TAU_NS(TAU_NS), .V1_V(V1_V), .T_Q_NS(T_Q_NS),
        .T_RWL_NS(T_RWL_NS), .C_RRBL_FF(C_RRBL_FF), .V_M_V(V_M_V), .T_DET_NS(T_DET_NS),
        .REPLICA_PORTS(REPLICA_PORTS), .T_SAE_CHAIN_NS(T_SAE_CHAIN_NS)
    ) dut (
        .CLK(clk), .EN(en), .WE(we), .SLEEP(sleep), .TSEL(tsel), .A(address), .D(data), .Q(q),
        .VREF(vref), .VDD(vdd), .VSS(vss)
    );

    int operation [CYCLES];
    int word [CYCLES];
    logic [15:0] value [CYCLES];
    int chain [CYCLES];

    // load the cycles
    initial begin
        string path;
        int file;
        int count;
        if (!$value$plusargs("sequence=%s", path)) $fatal(1, "no +sequence file given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        for (int index = 0; index < CYCLES; index++) begin
            count = $fscanf(file, "%h %h %h %h\n", operation[index], word[index], value[index], chain[index]);
            if (count != 4) $fatal(1, "%s: line %0d is not an operation, address, data and TSEL", path, index + 1);
        end
        $fclose(file);
    end

    // clock, high for the first half of each cycle
    initial begin
        #(FIRST_EDGE_NS);
        repeat (CYCLES) begin
            clk = 1'b1;
            #(CYCLE_NS / 2);
            clk = 1'b0;
            #(CYCLE_NS / 2);
        end
    end

    // set up each cycle's inputs during the cycle before
    initial begin
        for (int index = 0; index < CYCLES; index++) begin
            real at_ns;
            at_ns = index == 0 ? 0.0 : FIRST_EDGE_NS + (index - 1) * CYCLE_NS + INPUT_DELAY_NS;
            #(at_ns - $realtime);
            en = operation[index] != 0;
            we = operation[index] == 1;
            address = word[index][3:0];
            data = operation[index] == 1 ? value[index] : 16'h0000;
            tsel = chain[index] != 0;
        end
    end

    // Time the reads whose Q changes, and check every read and its holding cycles. Each figure
    // is kept for the SAE source of its read (index 0 replica, 1 delay chain), and a wrong Q in
    // a holding cycle counts against the read that set it.
    real slowest [2] = '{0.0, 0.0};
    real worst_margin [2] = '{1.0e9, 1.0e9};
    real sense [2] = '{0.0, 0.0};
    int reads [2] = '{0, 0};
    int errors [2] = '{0, 0};
    logic [15:0] previous;
    int previous_mode = 0;
    logic have_read = 1'b0;
    real last_change [16];

    for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : g_change
        always @(q[bit_index]) last_change[bit_index] = $realtime;
    end

    initial begin
        for (int index = 0; index < CYCLES; index++) begin
            real edge_ns;
            int mode;
            edge_ns = FIRST_EDGE_NS + index * CYCLE_NS;
            mode = chain[index] != 0;
            #(edge_ns - $realtime);
            if (operation[index] == 2) begin
                #0.001;
                if (dut.read_margin_v * 1000.0 < worst_margin[mode]) worst_margin[mode] = dut.read_margin_v * 1000.0;
                sense[mode] = dut.sae_ns;
                #(SAMPLE_NS - 0.001);
                reads[mode]++;
                if (q !== value[index]) begin
                    $display("error: read of word %0d with TSEL %0d gave %h, expected %h", word[index], mode, q,
                             value[index]);
                    errors[mode]++;
                end
                if (have_read && previous !== value[index]) begin
                    for (int bit_index = 0; bit_index < 16; bit_index++) begin
                        if (previous[bit_index] !== value[index][bit_index]
                            && last_change[bit_index] - edge_ns > slowest[mode])
                            slowest[mode] = last_change[bit_index] - edge_ns;
                    end
                end
                previous = value[index];
                previous_mode = mode;
                have_read = 1'b1;
            end else begin
                #(SAMPLE_NS);
                if (have_read && q !== previous) begin
                    $display("error: Q changed to %h in a cycle without a read", q);
                    errors[previous_mode]++;
                end
            end
        end
        $display("model_reads = %0d", reads[0]);
        $display("model_margin_mv = %.4f", worst_margin[0]);
        $display("model_sae_ns = %.4f", sense[0]);
        $display("model_access_ns = %.4f", slowest[0]);
        $display("model_errors = %0d", errors[0]);
        $display("model_reads_chain = %0d", reads[1]);
        $display("model_margin_chain_mv = %.4f", worst_margin[1]);
        $display("model_sae_chain_ns = %.4f", sense[1]);
        $display("model_access_chain_ns = %.4f", slowest[1]);
        $display("model_errors_chain = %0d", errors[1]);
        $finish;
    end

endmodule
