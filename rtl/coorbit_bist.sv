// Coorbit March C- self-test

module coorbit_bist #(
    parameter int BACKGROUNDS = 5
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic [3:0]  a,
    output logic [15:0] din,
    output logic        we,
    input  logic [15:0] dout,
    output logic        busy,
    output logic        done,
    output logic        pass,
    output logic [3:0]  fail_addr
);

    // March C- elements: up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)
    localparam int ELEMENTS = 6;

    logic [2:0]  element;
    logic [2:0]  background;
    logic [3:0]  address;
    logic        second_op;
    logic        check;
    logic [15:0] expected;
    logic [3:0]  check_addr;
    logic        failed;
    logic        finishing;

    // background word of each pass
    function automatic logic [15:0] background_word(input logic [2:0] index);
        case (index)
            3'd0:    background_word = 16'h0000;
            3'd1:    background_word = 16'h5555;
            3'd2:    background_word = 16'h3333;
            3'd3:    background_word = 16'h0F0F;
            default: background_word = 16'h00FF;
        endcase
    endfunction

    // element shape
    function automatic logic two_ops(input logic [2:0] index);
        two_ops = (index != 3'd0) && (index != 3'd5);
    endfunction

    function automatic logic descending(input logic [2:0] index);
        descending = (index == 3'd3) || (index == 3'd4);
    endfunction

    // data polarity of the read (first op) and of the write (second or only op)
    function automatic logic read_polarity(input logic [2:0] index);
        read_polarity = (index == 3'd2) || (index == 3'd4);
    endfunction

    function automatic logic write_polarity(input logic [2:0] index);
        write_polarity = (index == 3'd1) || (index == 3'd3);
    endfunction

    logic        op_is_write;
    logic        op_polarity;
    logic [15:0] op_word;
    logic        last_address;
    logic        last_op_of_element;
    logic        last_element;
    logic        last_background;
    logic [3:0]  first_address;

    // decode the current operation
    always_comb begin
        op_is_write = (element == 3'd0) || (two_ops(element) && second_op);
        op_polarity = op_is_write ? write_polarity(element) : read_polarity(element);
        op_word = op_polarity ? ~background_word(background) : background_word(background);
        last_address = descending(element) ? (address == 4'd0) : (address == 4'd15);
        last_op_of_element = !two_ops(element) || second_op;
        last_element = (element == 3'(ELEMENTS - 1));
        last_background = (background == 3'(BACKGROUNDS - 1));
        first_address = descending(element + 3'd1) ? 4'd15 : 4'd0;
    end

    // launch on the falling edge, compare the previous read on the same edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            element <= '0;
            background <= '0;
            address <= '0;
            second_op <= 1'b0;
            check <= 1'b0;
            expected <= '0;
            check_addr <= '0;
            failed <= 1'b0;
            finishing <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            pass <= 1'b0;
            fail_addr <= '0;
            a <= '0;
            din <= '0;
            we <= 1'b0;
        end else begin
            // compare the word read in the previous cycle
            if (check && !failed && dout != expected) begin
                failed <= 1'b1;
                fail_addr <= check_addr;
            end
            check <= 1'b0;

            if (start && !busy) begin
                element <= '0;
                background <= '0;
                address <= '0;
                second_op <= 1'b0;
                failed <= 1'b0;
                finishing <= 1'b0;
                busy <= 1'b1;
                done <= 1'b0;
                pass <= 1'b0;
                fail_addr <= '0;
                a <= '0;
                din <= '0;
                we <= 1'b0;
            end else if (finishing) begin
                // last compare is on this edge
                finishing <= 1'b0;
                busy <= 1'b0;
                done <= 1'b1;
                pass <= !(failed || (check && dout != expected));
                we <= 1'b0;
            end else if (busy) begin
                // launch the operation
                a <= address;
                we <= op_is_write;
                din <= op_word;
                if (!op_is_write) begin
                    check <= 1'b1;
                    expected <= op_word;
                    check_addr <= address;
                end

                // step to the next operation
                if (!last_op_of_element) begin
                    second_op <= 1'b1;
                end else begin
                    second_op <= 1'b0;
                    if (!last_address) begin
                        address <= descending(element) ? address - 4'd1 : address + 4'd1;
                    end else if (!last_element) begin
                        element <= element + 3'd1;
                        address <= first_address;
                    end else if (!last_background) begin
                        element <= '0;
                        background <= background + 3'd1;
                        address <= '0;
                    end else begin
                        finishing <= 1'b1;
                    end
                end
            end else begin
                we <= 1'b0;
            end
        end
    end

endmodule
