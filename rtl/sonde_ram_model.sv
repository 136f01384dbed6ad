// sonde-ram real-number model

`timescale 1ns / 1ps

module sonde_ram_model #(
    // read path at the typical corner, 1.2 V, 27 C, from the model bench's block runs there;
    // the model bench sets them at each corner
    parameter real T_WL_NS = 1.211,
    parameter real T_SAE_NS = 1.653,
    parameter real I_READ_UA = 48.87,
    parameter real C_RBL_FF = 40.73,
    parameter real T0_NS = 0.2634,
    parameter real TAU_NS = 0.02715,
    parameter real V1_V = 1.2,
    parameter real T_Q_NS = 0.0812,
    // sense amplifier offset allowance: six times the offset sigma limit plus the mean offset bound
    parameter real OFFSET_ALLOWANCE_V = 0.075
) (
    input  logic        CLK,
    input  logic        EN,
    input  logic        WE,
    input  logic        SLEEP,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  real         VREF,
    input  real         VDD,
    input  real         VSS
);

    localparam int WORDS = 16;
    localparam int BITS = 16;

    logic [BITS-1:0] memory [WORDS];

    // figures of the last read, for benches
    real read_margin_v;
    real access_ns;
    int  reads;

    initial begin
        Q = 'x;
        read_margin_v = 0.0;
        access_ns = 0.0;
        reads = 0;
    end

    // RBL of a column that reads 0, at time t after the clock edge
    function automatic real rbl_low_v(real t_ns);
        real discharge_ns;
        real v;
        discharge_ns = (t_ns > T_WL_NS) ? t_ns - T_WL_NS : 0.0;
        v = VDD - (I_READ_UA * 1e-6) * (discharge_ns * 1e-9) / (C_RBL_FF * 1e-15);
        return (v > VSS) ? v : VSS;
    endfunction

    // StrongARM decision time for an input difference dv
    function automatic real sense_ns(real dv);
        return T0_NS + TAU_NS * $ln(V1_V / dv);
    endfunction

    logic [BITS-1:0] q_next;
    real q_delay_ns [BITS];
    event read_started;

    // access at each rising edge; SLEEP is registered like EN and blocks the access
    always @(posedge CLK) begin
        if (EN === 1'b1 && SLEEP === 1'b0 && WE === 1'b1) begin
            memory[A] <= D;
        end else if (EN === 1'b1 && SLEEP === 1'b0 && WE === 1'b0) begin
            read(memory[A]);
            -> read_started;
        end else if (EN !== 1'b0 && SLEEP !== 1'b1) begin
            // an unknown command may have written or read any word
            for (int word = 0; word < WORDS; word++) memory[word] <= 'x;
            Q <= 'x;
        end
    end

    // each output settles when its own sense amplifier has decided
    for (genvar bit_index = 0; bit_index < BITS; bit_index++) begin : g_output
        always @(read_started) begin
            #(q_delay_ns[bit_index]);
            Q[bit_index] = q_next[bit_index];
        end
    end

    task read(input logic [BITS-1:0] stored);
        real v_low;
        real dv;
        real margin;
        real worst;
        real slowest;

        v_low = rbl_low_v(T_SAE_NS);
        worst = 1.0e9;
        slowest = 0.0;
        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            // a 1 keeps RBL at VDD; a 0 discharges it through the read port
            dv = (stored[bit_index] === 1'b1) ? VDD - VREF : VREF - v_low;
            margin = dv - OFFSET_ALLOWANCE_V;
            if (margin < worst) worst = margin;
            if ((stored[bit_index] !== 1'b0 && stored[bit_index] !== 1'b1) || margin <= 0.0) begin
                q_next[bit_index] = 1'bx;
                q_delay_ns[bit_index] = T_SAE_NS + T_Q_NS;
            end else begin
                q_next[bit_index] = stored[bit_index];
                q_delay_ns[bit_index] = T_SAE_NS + sense_ns(dv) + T_Q_NS;
                if (q_delay_ns[bit_index] > slowest) slowest = q_delay_ns[bit_index];
            end
        end
        read_margin_v = worst;
        access_ns = slowest;
        reads++;
    endtask

endmodule
