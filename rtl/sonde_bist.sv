// sonde-ram March C- self-test

module sonde_bist (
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
    input  logic [15:0] ram_q,
    output logic        bist_busy,
    output logic        bist_done,
    output logic        bist_fail
);

    // March C- elements
    localparam logic [2:0] W0 = 3'd0;
    localparam logic [2:0] UP_R0_W1 = 3'd1;
    localparam logic [2:0] UP_R1_W0 = 3'd2;
    localparam logic [2:0] DOWN_R0_W1 = 3'd3;
    localparam logic [2:0] DOWN_R1_W0 = 3'd4;
    localparam logic [2:0] R0 = 3'd5;

    localparam logic [2:0] LAST_BACKGROUND = 3'd4;

    logic       start_previous;
    logic       running;
    logic       checking;
    logic       done;
    logic       fail;
    logic [2:0] background;
    logic [2:0] element;
    logic [3:0] count;
    logic       second;
    logic [2:0] check_background;
    logic       check_inverse;

    logic        busy;
    logic        start;
    logic        pair;
    logic        down;
    logic        write;
    logic        inverse;
    logic        last_count;
    logic        last_operation;
    logic [3:0]  test_address;
    logic [15:0] test_data;
    logic [15:0] expected;

    function automatic logic [15:0] pattern(input logic [2:0] index);
        case (index)
            3'd1:    pattern = 16'h5555;
            3'd2:    pattern = 16'h3333;
            3'd3:    pattern = 16'h0F0F;
            3'd4:    pattern = 16'h00FF;
            default: pattern = 16'h0000;
        endcase
    endfunction

    // start on the rising edge of bist_start, so that a start held high runs once
    assign start = bist_start && !start_previous && !busy;

    // decode the current operation
    assign busy = running | checking;
    assign pair = element != W0 && element != R0;
    assign down = element == DOWN_R0_W1 || element == DOWN_R1_W0;
    assign write = element == W0 || second;
    assign last_count = count == 4'd15;
    assign last_operation = element == R0 && background == LAST_BACKGROUND && last_count;

    // the data is the background or, for the 1 of an element, its inverse
    always_comb begin
        case (element)
            UP_R0_W1, DOWN_R0_W1: inverse = second;
            UP_R1_W0, DOWN_R1_W0: inverse = ~second;
            default:              inverse = 1'b0;
        endcase
    end

    // down elements walk the same count with the address inverted
    assign test_address = count ^ {4{down}};
    assign test_data = pattern(background) ^ {16{inverse}};
    assign expected = pattern(check_background) ^ {16{check_inverse}};

    // sequence and check
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_previous <= 1'b0;
            running <= 1'b0;
            checking <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            background <= 3'd0;
            element <= W0;
            count <= 4'd0;
            second <= 1'b0;
            check_background <= 3'd0;
            check_inverse <= 1'b0;
        end else begin
            start_previous <= bist_start;
            if (start) begin
                running <= 1'b1;
                checking <= 1'b0;
                done <= 1'b0;
                fail <= 1'b0;
                background <= 3'd0;
                element <= W0;
                count <= 4'd0;
                second <= 1'b0;
            end else begin
                // compare the word read at the last edge; written as an OR so that an unknown
                // word in simulation makes the verdict unknown instead of passing
                fail <= fail | (checking && ram_q != expected);
                if (checking && !running) done <= 1'b1;
                checking <= running && !write;
                check_background <= background;
                check_inverse <= inverse;

                // step to the next operation
                if (running) begin
                    if (pair && !second) begin
                        second <= 1'b1;
                    end else begin
                        second <= 1'b0;
                        count <= count + 4'd1;
                        if (last_operation) begin
                            running <= 1'b0;
                        end else if (last_count) begin
                            if (element == R0) begin
                                element <= W0;
                                background <= background + 3'd1;
                            end else begin
                                element <= element + 3'd1;
                            end
                        end
                    end
                end
            end
        end
    end

    // hand the macro to the controller while it is busy
    assign ram_en = busy ? running : en;
    assign ram_we = busy ? write : we;
    assign ram_a = busy ? test_address : a;
    assign ram_d = busy ? test_data : d;

    assign bist_busy = busy;
    assign bist_done = done;
    assign bist_fail = fail;

endmodule
