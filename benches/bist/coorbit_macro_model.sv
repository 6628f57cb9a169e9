// Coorbit macro behavioural model

`timescale 1ns/1ps

package coorbit_fault_pkg;

    // fault classes
    localparam logic [3:0] FAULT_NONE          = 4'd0;
    localparam logic [3:0] STUCK_AT            = 4'd1;
    localparam logic [3:0] TRANSITION_UP       = 4'd2;
    localparam logic [3:0] TRANSITION_DOWN     = 4'd3;
    localparam logic [3:0] DECODER_ALIAS       = 4'd4;
    localparam logic [3:0] DECODER_NONE        = 4'd5;
    localparam logic [3:0] DECODER_MULTI       = 4'd6;
    localparam logic [3:0] COUPLING_INVERSION  = 4'd7;
    localparam logic [3:0] COUPLING_IDEMPOTENT = 4'd8;
    localparam logic [3:0] COUPLING_STATE      = 4'd9;
    localparam logic [3:0] RETENTION           = 4'd10;
    localparam logic [3:0] READ_DISTURB        = 4'd11;

    // One fault of one class. The victim is word/bit_index, or the faulty address for a
    // decoder fault. The aggressor is other_word/other_bit, or the extra word that a faulty
    // address reaches. The trigger is the aggressor's edge (1 rising) for inversion and
    // idempotent coupling, and its state for state coupling.
    typedef struct packed {
        logic [3:0]  kind;
        logic [3:0]  word;
        logic [3:0]  bit_index;
        logic [3:0]  other_word;
        logic [3:0]  other_bit;
        logic        trigger;
        logic        value;
        logic [31:0] hold_cycles;
    } fault_t;

    function automatic int cell_index(input logic [3:0] word, input logic [3:0] bit_index);
        return 16 * int'(word) + int'(bit_index);
    endfunction

    function automatic int victim(input fault_t fault);
        return cell_index(fault.word, fault.bit_index);
    endfunction

    // words that one address raises
    function automatic logic [15:0] reached_words(input fault_t fault, input logic [3:0] address);
        logic [15:0] reached;
        reached = 16'b1 << address;
        if (address == fault.word) begin
            case (fault.kind)
                DECODER_ALIAS: reached = 16'b1 << fault.other_word;
                DECODER_NONE:  reached = '0;
                DECODER_MULTI: reached = reached | (16'b1 << fault.other_word);
                default:       ;
            endcase
        end
        return reached;
    endfunction

    // static faults that hold whatever the access
    function automatic logic [255:0] settle(input fault_t fault, input logic [255:0] words);
        case (fault.kind)
            STUCK_AT:
                words[victim(fault)] = fault.value;
            COUPLING_STATE:
                if (words[cell_index(fault.other_word, fault.other_bit)] === fault.trigger)
                    words[victim(fault)] = fault.value;
            default: ;
        endcase
        return words;
    endfunction

    // A retention victim loses a 1 that its word has held longer than hold_cycles.
    function automatic logic [255:0] decay(input fault_t fault, input logic [255:0] words,
                                           input int written_at, input int cycle);
        if (fault.kind == RETENTION && cycle - written_at > int'(fault.hold_cycles)
                && words[victim(fault)] === 1'b1)
            words[victim(fault)] = 1'b0;
        return words;
    endfunction

    task automatic write_word(input fault_t fault, inout logic [255:0] words, inout int written_at,
                              input logic [3:0] address, input logic [15:0] data, input int cycle);
        logic [15:0] reached;
        logic [15:0] previous;
        logic [15:0] stored;
        logic        aggressor_before;
        logic        aggressor_after;
        int          target;

        // A fault-free macro stores the word alone; this skips the fault steps below, which
        // change nothing without a fault and take most of the bench's time.
        if (fault.kind == FAULT_NONE) begin
            words[16 * address +: 16] = data;
            return;
        end

        words = decay(fault, words, written_at, cycle);
        reached = reached_words(fault, address);
        for (int word = 0; word < 16; word++) begin
            if (reached[word]) begin
                previous = words[16 * word +: 16];
                stored = data;

                // transition faults block one direction of the victim
                if (word == fault.word) begin
                    if (fault.kind == TRANSITION_UP && previous[fault.bit_index] === 1'b0
                            && data[fault.bit_index] === 1'b1)
                        stored[fault.bit_index] = 1'b0;
                    if (fault.kind == TRANSITION_DOWN && previous[fault.bit_index] === 1'b1
                            && data[fault.bit_index] === 1'b0)
                        stored[fault.bit_index] = 1'b1;
                    if (fault.kind == RETENTION)
                        written_at = cycle;
                end
                words[16 * word +: 16] = stored;

                // The aggressor's edge acts on the victim after the write, so a victim in the
                // same word loses the value just written to it.
                if (word == fault.other_word
                        && (fault.kind == COUPLING_INVERSION || fault.kind == COUPLING_IDEMPOTENT)) begin
                    aggressor_before = previous[fault.other_bit];
                    aggressor_after = stored[fault.other_bit];
                    if (aggressor_before === !fault.trigger && aggressor_after === fault.trigger) begin
                        target = victim(fault);
                        words[target] = (fault.kind == COUPLING_INVERSION) ? !words[target] : fault.value;
                    end
                end
            end
        end
        words = settle(fault, words);
    endtask

    // An address that raises no word reads the precharged bitlines, 0, and one that raises two
    // words reads their OR, since a cell storing 1 discharges its read bitline.
    task automatic read_word(input fault_t fault, inout logic [255:0] words, input int written_at,
                             input logic [3:0] address, input int cycle, output logic [15:0] data);
        logic [15:0] reached;

        // a fault-free macro returns the word alone
        if (fault.kind == FAULT_NONE) begin
            data = words[16 * address +: 16];
            return;
        end

        words = decay(fault, words, written_at, cycle);
        reached = reached_words(fault, address);
        data = '0;
        for (int word = 0; word < 16; word++)
            if (reached[word])
                data = data | words[16 * word +: 16];

        // a deceptive read disturb returns the right value and then flips the cell
        if (fault.kind == READ_DISTURB && reached[fault.word])
            words[victim(fault)] = !words[victim(fault)];
        words = settle(fault, words);
    endtask

endpackage

module coorbit_macro_model #(
    parameter real T_ACC = 1.7,
    parameter real T_RELEASE = 0.1,
    parameter real T_PULSE = 0.7,
    parameter real T_SETUP = 1.0,
    parameter real T_HOLD = 0.5
) (
    input  logic        CLK,
    input  logic [3:0]  A,
    input  logic [15:0] DIN,
    input  logic        WE,
    input  logic        RET,
    output logic [15:0] DOUT
);

    import coorbit_fault_pkg::*;

    fault_t       fault = '0;
    logic [255:0] words = 'x;
    int           written_at = 0;
    int           cycle = 0;
    int           reads = 0;
    int           writes = 0;
    int           errors = 0;
    real          last_change = -1.0e9;
    real          last_rise = -1.0e9;

    // rising edges of CLK since time 0, which power_up does not clear
    int           rising_edges = 0;
    int           flip_edge = 0;
    int           flip_bit = 0;
    int           log_file = 0;

    initial DOUT = 'x;

    // Open the access log that +access_log=FILE names. Each rising edge of CLK writes one line:
    // access EDGE A WE DIN DOUT, with the word a read returns or - for a write; retain EDGE; or
    // unknown EDGE A WE DIN when an input is unknown.
    initial begin
        string path;
        if ($value$plusargs("access_log=%s", path)) begin
            log_file = $fopen(path, "w");
            if (log_file == 0)
                $fatal(1, "coorbit_macro_model: cannot open the access log %s", path);
        end
    end

    // power up with unknown contents and the given fault
    task power_up(input fault_t injected);
        fault = injected;
        words = settle(fault, 'x);
        DOUT = 'x;
        written_at = 0;
        cycle = 0;
        reads = 0;
        writes = 0;
        flip_edge = 0;
    endtask

    // The read at rising edge number at_edge returns its word with one bit inverted, and the
    // stored word keeps that bit.
    task flip_read(input int at_edge, input int bit_index);
        flip_edge = at_edge;
        flip_bit = bit_index;
    endtask

    // write a line of the bench's own into the access log
    task note(input string line);
        if (log_file != 0)
            $fdisplay(log_file, "%s", line);
    endtask

    task close_log();
        if (log_file != 0)
            $fclose(log_file);
        log_file = 0;
    endtask

    task report(input string message);
        errors = errors + 1;
        $display("coorbit_macro_model: %s at %.3f ns", message, $realtime);
    endtask

    // setup and hold of the captured inputs
    always @(A or DIN or WE) begin
        if ($realtime - last_rise < T_HOLD)
            report($sformatf("hold violation, input changed %.3f ns after CLK rose",
                             $realtime - last_rise));
        last_change = $realtime;
    end

    // access
    always @(posedge CLK) begin
        logic [15:0] data;
        logic [15:0] released;
        logic [15:0] restored;
        bit   [15:0] staying;

        rising_edges = rising_edges + 1;
        cycle = cycle + 1;
        if ($realtime - last_change < T_SETUP)
            report($sformatf("setup violation, input changed %.3f ns before CLK rose",
                             $realtime - last_change));
        last_rise = $realtime;

        if (RET === 1'b1) begin
            // every wordline held low, DOUT held
            if (log_file != 0)
                $fdisplay(log_file, "retain %0d", rising_edges);
        end else if (RET !== 1'b0 || $isunknown(A) || $isunknown(WE)) begin
            report("unknown A, WE or RET at the rising edge of CLK");
            if (log_file != 0)
                $fdisplay(log_file, "unknown %0d %h %b %h", rising_edges, A, WE, DIN);
        end else if (WE) begin
            write_word(fault, words, written_at, A, DIN, cycle);
            writes = writes + 1;
            if (log_file != 0)
                $fdisplay(log_file, "access %0d %h %b %h -", rising_edges, A, WE, DIN);
        end else begin
            read_word(fault, words, written_at, A, cycle, data);
            reads = reads + 1;

            // invert the one bit the bench asked for
            if (rising_edges == flip_edge)
                data[flip_bit] = !data[flip_bit];
            if (log_file != 0)
                $fdisplay(log_file, "access %0d %h %b %h %h", rising_edges, A, WE, DIN, data);

            // Bits that stay 1 pulse low while the output latch opens on the precharged
            // bitline, and every other bit is unknown until the access time. An unknown bit
            // of DOUT & data turns 0 in the two-state staying.
            staying = DOUT & data;
            released = {16{1'bx}} & ~staying;
            restored = released | staying;
            if (T_RELEASE < T_ACC)
                DOUT <= #(T_RELEASE) released;
            if (T_RELEASE + T_PULSE < T_ACC)
                DOUT <= #(T_RELEASE + T_PULSE) restored;
            DOUT <= #(T_ACC) data;
        end
    end

endmodule
