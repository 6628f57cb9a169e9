// March C- controller reset test

`timescale 1ns/1ps

module bist_reset_tb;

    localparam real PERIOD = 20.0;
    localparam int PASSES = 4;
    localparam int RESET_CYCLES = 8;
    localparam int IDLE_CYCLES = 40;

    // each pass clocks at most its reset cycles, the release edge and its idle cycles
    parameter int WATCHDOG_CYCLES = PASSES * (RESET_CYCLES + 1 + IDLE_CYCLES);

    logic        clk;
    logic        rst_n;
    logic        start;
    logic [15:0] dout;
    logic [3:0]  a;
    logic [15:0] din;
    logic        we;
    logic        busy;
    logic        done;
    logic        pass;
    logic [3:0]  fail_addr;

    coorbit_bist controller (
        .clk(clk), .rst_n(rst_n), .start(start), .a(a), .din(din), .we(we), .dout(dout),
        .busy(busy), .done(done), .pass(pass), .fail_addr(fail_addr)
    );

    int samples = 0;
    int unknowns = 0;
    int seed = 1;

    // stop a test that no longer advances
    int clock_cycles = 0;
    always @(posedge clk) begin
        clock_cycles++;
        if (clock_cycles > WATCHDOG_CYCLES)
            $fatal(1, "bist_reset_tb: watchdog stopped the test after %0d clock cycles", WATCHDOG_CYCLES);
    end

    // count the unknown output bits at one instant
    task automatic sample(input string moment);
        logic [28:0] outputs;
        int          count;
        outputs = {a, din, we, busy, done, pass, fail_addr};
        count = 0;
        for (int index = 0; index < $bits(outputs); index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                count++;
        samples++;
        unknowns += count;
        if (count != 0)
            $display("bist_reset_tb: %0d unknown output bits %s at %.1f ns", count, moment, $realtime);
    endtask

    task automatic half_cycle(input logic level, input logic random_inputs);
        #(PERIOD / 2.0);
        clk = level;
        if (random_inputs) begin
            start = $random(seed);
            dout = $random(seed);
        end
    endtask

    initial begin
        clk = 1'bx;
        rst_n = 1'bx;
        start = 1'bx;
        dout = 'x;

        for (int run = 0; run < PASSES; run++) begin
            // assert reset with every input unknown, with the clock stopped high, low or unknown
            #(PERIOD / 2.0);
            clk = (run == 0) ? 1'bx : (run % 2 == 1) ? 1'b1 : 1'b0;
            start = 1'bx;
            dout = 'x;
            #(PERIOD / 4.0);
            rst_n = 1'b0;
            #1;
            sample("right after reset is asserted");

            // run the clock in reset, unknown inputs on odd passes and random ones on even passes
            for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
                half_cycle(1'b1, run % 2 == 0);
                sample("in reset after a rising edge");
                half_cycle(1'b0, run % 2 == 0);
                #1;
                sample("in reset after a falling edge");
            end

            // release in the high phase with start low, dout unknown or random
            half_cycle(1'b1, run % 2 == 0);
            start = 1'b0;
            #(PERIOD / 4.0);
            rst_n = 1'b1;
            #1;
            sample("right after reset is released");

            for (int cycle = 0; cycle < IDLE_CYCLES; cycle++) begin
                half_cycle(1'b0, 1'b0);
                #1;
                sample("idle after a falling edge");
                half_cycle(1'b1, 1'b0);
                #1;
                sample("idle after a rising edge");
            end
            $display("bist_reset_tb: pass %0d of %0d, %0d samples, %0d unknown bits so far",
                     run + 1, PASSES, samples, unknowns);
        end

        $display("bist_reset_tb: %0d clock cycles of the watchdog's %0d", clock_cycles, WATCHDOG_CYCLES);
        $display("result samples %0d", samples);
        $display("result unknowns %0d", unknowns);
        $finish;
    end

endmodule
