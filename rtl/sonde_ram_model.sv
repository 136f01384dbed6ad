// sonde-ram real-number model

`timescale 1ns / 1ps

module sonde_ram_model #(
    // read path at the typical corner, 1.2 V, 27 C, from the model bench's block runs there;
    // the model bench sets them at each corner
    parameter real T_WL_NS = 1.221,
    parameter real I_READ_UA = 48.90,
    parameter real C_RBL_FF = 40.68,
    parameter real T0_NS = 0.2602,
    parameter real TAU_NS = 0.02834,
    parameter real V1_V = 1.2,
    parameter real T_Q_NS = 0.0822,

    // replica mode (TSEL = 0)
    parameter real T_RWL_NS = 1.232,
    parameter real C_RRBL_FF = 41.28,
    parameter real V_M_V = 0.6685,
    parameter real T_DET_NS = 0.3063,
    parameter int  REPLICA_PORTS = 6,

    // delay-chain mode (TSEL = 1)
    parameter real T_SAE_CHAIN_NS = 1.702,

    // sense amplifier offset allowance: six times the offset sigma limit plus the mean offset bound
    parameter real OFFSET_ALLOWANCE_V = 0.075
) (
    input  logic        CLK,
    input  logic        EN,
    input  logic        WE,
    input  logic        SLEEP,
    input  logic        TSEL,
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
    logic tsel_q;

    // Late SLEEP register on VDD. It holds the enables low through the cycle after wake, while the
    // registers on the gated periphery supply capture their first command. Taken as cleared at
    // power-up; the datasheet asks for one cycle with EN low before the first access.
    logic sleep_late = 1'b0;

    // figures of the last read, for benches
    real read_margin_v;
    real access_ns;
    real sae_ns;
    int  reads;

    initial begin
        Q = 'x;
        read_margin_v = 0.0;
        access_ns = 0.0;
        sae_ns = 0.0;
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

    // SAE from the replica: k ports take RRBL from VDD to the detector's trip point
    function automatic real replica_sae_ns();
        real replica_ns;
        replica_ns = (C_RRBL_FF * 1e-15) * (VDD - V_M_V) / (REPLICA_PORTS * I_READ_UA * 1e-6) * 1e9;
        return T_RWL_NS + replica_ns + T_DET_NS;
    endfunction

    // StrongARM decision time for an input difference dv
    function automatic real sense_ns(real dv);
        return T0_NS + TAU_NS * $ln(V1_V / dv);
    endfunction

    // TSEL register, clocked in every cycle like SLEEP's
    always @(posedge CLK) tsel_q <= TSEL;
    always @(posedge CLK) sleep_late <= SLEEP;

    logic [BITS-1:0] q_next;
    real q_delay_ns [BITS];
    event read_started;

    // access at each rising edge; SLEEP is registered like EN and blocks the access, and so does
    // the SLEEP of the edge before
    always @(posedge CLK) begin
        if (EN === 1'b1 && SLEEP === 1'b0 && sleep_late === 1'b0 && WE === 1'b1) begin
            memory[A] <= D;
        end else if (EN === 1'b1 && SLEEP === 1'b0 && sleep_late === 1'b0 && WE === 1'b0) begin
            read(memory[A]);
            -> read_started;
        end else if (EN !== 1'b0 && SLEEP !== 1'b1 && sleep_late !== 1'b1) begin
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
        logic source_known;
        real v_low;
        real dv;
        real margin;
        real worst;
        real slowest;

        // A read on the edge that changes TSEL, or with TSEL unknown, switches the SAE source
        // while the read runs, so every bit is unknown.
        source_known = (TSEL === 1'b0 || TSEL === 1'b1) && TSEL === tsel_q;
        sae_ns = (TSEL === 1'b1) ? T_SAE_CHAIN_NS : replica_sae_ns();

        v_low = rbl_low_v(sae_ns);
        worst = 1.0e9;
        slowest = 0.0;
        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            // a 1 keeps RBL at VDD; a 0 discharges it through the read port
            dv = (stored[bit_index] === 1'b1) ? VDD - VREF : VREF - v_low;
            margin = dv - OFFSET_ALLOWANCE_V;
            if (margin < worst) worst = margin;
            if (!source_known || (stored[bit_index] !== 1'b0 && stored[bit_index] !== 1'b1) || margin <= 0.0) begin
                q_next[bit_index] = 1'bx;
                q_delay_ns[bit_index] = sae_ns + T_Q_NS;
            end else begin
                q_next[bit_index] = stored[bit_index];
                q_delay_ns[bit_index] = sae_ns + sense_ns(dv) + T_Q_NS;
                if (q_delay_ns[bit_index] > slowest) slowest = q_delay_ns[bit_index];
            end
        end
        read_margin_v = worst;
        access_ns = slowest;
        reads++;
    endtask

endmodule
