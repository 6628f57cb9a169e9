// March C- controller testbench

`timescale 1ns/1ps

// The expected result of each case comes from a plain March C- written out below, run over its
// own copy of the macro's faulty memory (the model's package), and never from the controller.
// The expected result of each read injection comes with it from the injection file. The macro
// model logs every access of the run to the access log, and the bench marks each run there, so
// that the bench runner can compare the accesses with its own list of March C- operations.
module bist_tb;

    import coorbit_fault_pkg::*;

    parameter real T_ACC = 1.7;

    localparam real PERIOD = 20.0;
    localparam int MAX_CASES = 256;
    localparam int MAX_INJECTIONS = 512;
    // rising edges from the one after start is sampled to the one that sees done
    localparam int RUN_CYCLES = 802;
    localparam int BUDGET = 1000;
    localparam int RUN_WRITES = 400;

    // No full bench needs more: MAX_CASES cases, MAX_INJECTIONS injections and the two runs of
    // held_and_cleared, each at most BUDGET cycles after its reset and start, and the 100 idle
    // cycles between those two.
    parameter int WATCHDOG_CYCLES = (MAX_CASES + MAX_INJECTIONS + 2) * (BUDGET + 10) + 100;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [3:0]  a;
    logic [15:0] din;
    logic        we;
    logic [15:0] dout;
    logic        busy;
    logic        done;
    logic        pass;
    logic [3:0]  fail_addr;

    coorbit_bist controller (
        .clk(clk), .rst_n(rst_n), .start(start), .a(a), .din(din), .we(we), .dout(dout),
        .busy(busy), .done(done), .pass(pass), .fail_addr(fail_addr)
    );

    coorbit_macro_model #(.T_ACC(T_ACC)) macro (
        .CLK(clk), .A(a), .DIN(din), .WE(we), .RET(1'b0), .DOUT(dout)
    );

    always #(PERIOD / 2.0) clk = !clk;

    // stop a bench that no longer advances
    int clock_cycles = 0;
    always @(posedge clk) begin
        clock_cycles++;
        if (clock_cycles > WATCHDOG_CYCLES)
            $fatal(1, "bist_tb: watchdog stopped the bench after %0d clock cycles", WATCHDOG_CYCLES);
    end

    // cases read from the case file
    int     case_count = 0;
    fault_t case_faults [MAX_CASES];
    string  case_names [MAX_CASES];
    string  case_expectations [MAX_CASES];
    string  case_reasons [MAX_CASES];

    // read injections from the injection file
    int injection_count = 0;
    int injection_reads [MAX_INJECTIONS];
    int injection_offsets [MAX_INJECTIONS];
    int injection_bits [MAX_INJECTIONS];
    int injection_addresses [MAX_INJECTIONS];

    int cases = 0;
    int failures = 0;
    int misses = 0;

    function automatic logic [15:0] background_word(input int index);
        case (index)
            0:       return 16'h0000;
            1:       return 16'h5555;
            2:       return 16'h3333;
            3:       return 16'h0F0F;
            default: return 16'h00FF;
        endcase
    endfunction

    // Icarus reads "\r" as r, so the carriage return is written as its code.
    function automatic logic is_space(input byte character);
        return character == " " || character == "\t" || character == "\n" || character == 8'd13;
    endfunction

    // text after the first count fields, trimmed
    function automatic string after_fields(input string line, input int count);
        int first;
        int last;
        first = 0;
        for (int field = 0; field < count; field++) begin
            while (first < line.len() && is_space(line[first]))
                first++;
            while (first < line.len() && !is_space(line[first]))
                first++;
        end
        while (first < line.len() && is_space(line[first]))
            first++;
        last = line.len() - 1;
        while (last >= first && is_space(line[last]))
            last--;
        if (last < first)
            return "";
        return line.substr(first, last);
    endfunction

    function automatic int class_code(input string name);
        if (name == "none")
            return FAULT_NONE;
        if (name == "stuck_at")
            return STUCK_AT;
        if (name == "transition_up")
            return TRANSITION_UP;
        if (name == "transition_down")
            return TRANSITION_DOWN;
        if (name == "decoder_alias")
            return DECODER_ALIAS;
        if (name == "decoder_none")
            return DECODER_NONE;
        if (name == "decoder_multi")
            return DECODER_MULTI;
        if (name == "coupling_inversion")
            return COUPLING_INVERSION;
        if (name == "coupling_idempotent")
            return COUPLING_IDEMPOTENT;
        if (name == "coupling_state")
            return COUPLING_STATE;
        if (name == "retention")
            return RETENTION;
        if (name == "read_disturb")
            return READ_DISTURB;
        return -1;
    endfunction

    task automatic read_cases(input string path);
        int    file;
        int    number;
        int    fields;
        int    kind;
        int    word;
        int    bit_index;
        int    other_word;
        int    other_bit;
        int    trigger;
        int    value;
        int    hold_cycles;
        string line;
        string trimmed;
        string expectation;
        string name;
        string class_name;
        string reason;
        string problem;
        fault_t fault;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "bist_tb: cannot open the case file %s", path);
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            trimmed = after_fields(line, 0);
            if (trimmed.len() == 0 || trimmed.substr(0, 0) == "#")
                continue;

            // split the fields and check their ranges
            fields = $sscanf(line, "%s %s %s %d %d %d %d %d %d %d", expectation, name, class_name,
                             word, bit_index, other_word, other_bit, trigger, value, hold_cycles);
            reason = after_fields(line, 10);
            kind = class_code(class_name);
            problem = "";
            if (fields != 10)
                problem = "needs 10 fields";
            else if (expectation != "pass" && expectation != "find" && expectation != "miss")
                problem = $sformatf("has the expectation %s, not pass, find or miss", expectation);
            else if (kind < 0)
                problem = $sformatf("has the unknown class %s", class_name);
            else if (word < 0 || word > 15 || bit_index < 0 || bit_index > 15
                     || other_word < 0 || other_word > 15 || other_bit < 0 || other_bit > 15)
                problem = "has a word or bit outside 0 to 15";
            else if (trigger < 0 || trigger > 1 || value < 0 || value > 1 || hold_cycles < 0)
                problem = "has a trigger or value other than 0 or 1, or negative cycles";
            else if ((expectation == "pass") != (kind == FAULT_NONE))
                problem = "must expect pass exactly when it has no fault";
            else if ((expectation == "miss") != (reason.len() != 0))
                problem = "must give a reason exactly when it is a listed miss";
            else if ((kind == COUPLING_INVERSION || kind == COUPLING_IDEMPOTENT || kind == COUPLING_STATE)
                     && word == other_word && bit_index == other_bit)
                problem = "couples a cell to itself";
            else if ((kind == DECODER_ALIAS || kind == DECODER_MULTI) && word == other_word)
                problem = "reaches its own word";
            else if (case_count == MAX_CASES)
                problem = $sformatf("is beyond %0d cases", MAX_CASES);
            if (problem.len() != 0)
                $fatal(1, "bist_tb: %s line %0d %s", path, number, problem);

            fault.kind = kind;
            fault.word = word;
            fault.bit_index = bit_index;
            fault.other_word = other_word;
            fault.other_bit = other_bit;
            fault.trigger = trigger;
            fault.value = value;
            fault.hold_cycles = hold_cycles;
            case_faults[case_count] = fault;
            case_names[case_count] = name;
            case_expectations[case_count] = expectation;
            case_reasons[case_count] = reason;
            case_count++;
        end
        $fclose(file);
        if (case_count == 0)
            $fatal(1, "bist_tb: %s holds no case", path);
    endtask

    // Each line is: read, its read number in the run, the rising edge of the read counted from
    // the first edge of the run, the bit to invert and the address that must fail.
    task automatic read_injections(input string path);
        int    file;
        int    number;
        int    fields;
        int    read_number;
        int    offset;
        int    bit_index;
        int    address;
        string line;
        string trimmed;
        string keyword;
        string rest;
        string problem;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "bist_tb: cannot open the injection file %s", path);
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            trimmed = after_fields(line, 0);
            if (trimmed.len() == 0 || trimmed.substr(0, 0) == "#")
                continue;

            // split the fields and check their ranges
            fields = $sscanf(line, "%s %d %d %d %d", keyword, read_number, offset, bit_index,
                             address);
            rest = after_fields(line, 5);
            problem = "";
            if (fields != 5 || keyword != "read" || rest.len() != 0)
                problem = "needs the word read and 4 numbers";
            else if (read_number < 0 || offset < 1 || offset >= RUN_CYCLES - 1)
                problem = "has a read number or edge outside the run";
            else if (bit_index < 0 || bit_index > 15 || address < 0 || address > 15)
                problem = "has a bit or address outside 0 to 15";
            else if (injection_count == MAX_INJECTIONS)
                problem = $sformatf("is beyond %0d injections", MAX_INJECTIONS);
            if (problem.len() != 0)
                $fatal(1, "bist_tb: %s line %0d %s", path, number, problem);

            injection_reads[injection_count] = read_number;
            injection_offsets[injection_count] = offset;
            injection_bits[injection_count] = bit_index;
            injection_addresses[injection_count] = address;
            injection_count++;
        end
        $fclose(file);
    endtask

    // reference March C- over its own faulty memory
    logic [255:0] reference_words;
    int           reference_written_at;
    int           reference_cycle;
    logic         reference_failed;
    logic [3:0]   reference_address;
    logic         reference_unknown;
    fault_t       reference_fault;

    task automatic reference_write(input int address, input logic [15:0] data);
        reference_cycle++;
        write_word(reference_fault, reference_words, reference_written_at, address, data,
                   reference_cycle);
    endtask

    task automatic reference_read(input int address, input logic [15:0] expected);
        logic [15:0] data;
        reference_cycle++;
        read_word(reference_fault, reference_words, reference_written_at, address,
                  reference_cycle, data);
        if ($isunknown(data))
            reference_unknown = 1'b1;
        if (data !== expected && !reference_failed) begin
            reference_failed = 1'b1;
            reference_address = address;
        end
    endtask

    task automatic reference_march(input fault_t fault);
        logic [15:0] zero;
        logic [15:0] one;

        reference_fault = fault;
        reference_words = settle(fault, 'x);
        reference_written_at = 0;
        reference_cycle = 0;
        reference_failed = 1'b0;
        reference_address = '0;
        reference_unknown = 1'b0;
        for (int background = 0; background < 5; background++) begin
            zero = background_word(background);
            one = ~zero;

            // up(w0)
            for (int address = 0; address < 16; address++)
                reference_write(address, zero);

            // up(r0, w1)
            for (int address = 0; address < 16; address++) begin
                reference_read(address, zero);
                reference_write(address, one);
            end

            // up(r1, w0)
            for (int address = 0; address < 16; address++) begin
                reference_read(address, one);
                reference_write(address, zero);
            end

            // down(r0, w1)
            for (int address = 15; address >= 0; address--) begin
                reference_read(address, zero);
                reference_write(address, one);
            end

            // down(r1, w0)
            for (int address = 15; address >= 0; address--) begin
                reference_read(address, one);
                reference_write(address, zero);
            end

            // up(r0)
            for (int address = 0; address < 16; address++)
                reference_read(address, zero);
        end
    endtask

    // controller runs
    int    run_cycles;
    int    run_writes;
    int    run_errors;
    int    run_first_edge;
    int    errors_seen = 0;
    logic  run_finished;

    task automatic power_up_and_reset(input fault_t fault);
        @(negedge clk);
        rst_n <= 1'b0;
        start <= 1'b0;
        macro.power_up(fault);
        repeat (3) @(negedge clk);
        @(posedge clk);
        rst_n <= 1'b1;
    endtask

    // Drive start for one cycle from a rising edge, so exactly one falling edge samples it. The
    // model counts that rising edge in the same time step, so its count is read a quarter
    // period later; the run begins at the next rising edge.
    task automatic pulse_start(input int flip_offset, input int flip_bit);
        @(posedge clk);
        start <= 1'b1;
        #(PERIOD / 4.0);
        run_first_edge = macro.rising_edges + 1;
        if (flip_offset > 0)
            macro.flip_read(run_first_edge + flip_offset, flip_bit);
        @(posedge clk);
        start <= 1'b0;
    endtask

    // Run the controller once and mark the run's rising edges in the access log, with what its
    // reads must return: fault_free, faulty (not compared) or flip READ BIT.
    task automatic start_run(input string reads, input int flip_offset, input int flip_bit);
        int writes_before;
        pulse_start(flip_offset, flip_bit);
        writes_before = macro.writes;
        run_cycles = 1;
        while (!done && run_cycles < BUDGET) begin
            @(posedge clk);
            run_cycles++;
        end
        run_finished = done;
        run_writes = macro.writes - writes_before;

        // every macro error since the last case counts against this one
        run_errors = macro.errors - errors_seen;
        errors_seen = macro.errors;

        macro.note($sformatf("run %0d %0d %0d %s", cases + 1, run_first_edge,
                             run_first_edge + run_cycles - 1, reads));
    endtask

    function automatic string outcome(input logic failed, input logic [3:0] address);
        if (!failed)
            return "pass";
        return $sformatf("fail at %0d", address);
    endfunction

    // problems that every run is checked for
    function automatic string run_problems(input logic expected_failed, input logic [3:0] expected_address);
        string problems;
        problems = "";
        if (!run_finished)
            problems = {problems, $sformatf(", no done within %0d cycles", BUDGET)};
        else begin
            if (busy !== 1'b0)
                problems = {problems, ", busy with done"};
            if (pass !== !expected_failed || fail_addr !== (expected_failed ? expected_address : 4'd0))
                problems = {problems, $sformatf(", controller %s against %s", outcome(!pass, fail_addr),
                                                outcome(expected_failed, expected_address))};
            if (run_cycles != RUN_CYCLES)
                problems = {problems, $sformatf(", %0d cycles, not %0d", run_cycles, RUN_CYCLES)};
            if (run_writes != RUN_WRITES)
                problems = {problems, $sformatf(", %0d writes, not %0d", run_writes, RUN_WRITES)};
        end
        if (run_errors != 0)
            problems = {problems, $sformatf(", %0d macro timing or input errors", run_errors)};
        return problems;
    endfunction

    task automatic record(input string name, input string verdict, input string details);
        cases++;
        if (verdict == "failed")
            failures++;
        if (verdict == "miss")
            misses++;
        $display("case %0d %s %s: %s", cases, name, verdict, details);
    endtask

    task automatic run_case(input int index);
        fault_t fault;
        string  expectation;
        string  problems;
        string  details;

        fault = case_faults[index];
        expectation = case_expectations[index];
        reference_march(fault);
        power_up_and_reset(fault);
        start_run(fault.kind == FAULT_NONE ? "fault_free" : "faulty", 0, 0);

        problems = run_problems(reference_failed, reference_address);
        if (reference_unknown)
            problems = {problems, ", reference read unknown data"};
        if (expectation == "pass" && reference_failed)
            problems = {problems, ", reference fails the fault-free macro"};
        if (expectation == "find" && !reference_failed)
            problems = {problems, ", fault not found by the reference and not listed as a miss"};
        if (expectation == "miss" && reference_failed)
            problems = {problems, ", listed as a miss but found by the reference"};

        details = $sformatf("controller %s, reference %s, %0d cycles", outcome(!pass, fail_addr),
                            outcome(reference_failed, reference_address), run_cycles);
        if (problems.len() != 0)
            record(case_names[index], "failed", {details, problems});
        else if (expectation == "miss")
            record(case_names[index], "miss", {details, ", listed miss (", case_reasons[index], ")"});
        else
            record(case_names[index], "ok", details);
    endtask

    // A start during a run is ignored, the result is held after done, and the next start
    // clears it before a fault-free run.
    task automatic run_held_and_cleared();
        fault_t fault;
        fault_t fault_free;
        string  problems;
        logic   held;
        logic   cleared;

        fault = '0;
        fault.kind = STUCK_AT;
        fault.word = 9;
        fault.bit_index = 4;
        fault.value = 1'b1;
        fault_free = '0;
        problems = "";

        // first run with a start in the middle
        reference_march(fault);
        power_up_and_reset(fault);
        fork
            start_run("faulty", 0, 0);
            begin
                repeat (300) @(posedge clk);
                if (busy !== 1'b1)
                    problems = {problems, ", not busy in the middle of the run"};
                start <= 1'b1;
                @(posedge clk);
                start <= 1'b0;
            end
        join
        problems = {problems, run_problems(reference_failed, reference_address)};

        // result held while idle
        held = 1'b1;
        repeat (100) begin
            @(posedge clk);
            if (done !== 1'b1 || busy !== 1'b0 || pass !== 1'b0 || fail_addr !== reference_address)
                held = 1'b0;
        end
        if (!held)
            problems = {problems, ", result not held after done"};

        // second run, fault-free, cleared by its start
        macro.power_up(fault_free);
        fork
            start_run("fault_free", 0, 0);
            begin
                @(posedge clk);
                @(posedge clk);
                cleared = busy === 1'b1 && done === 1'b0 && pass === 1'b0 && fail_addr === 4'd0;
                if (!cleared)
                    problems = {problems, ", result not cleared by the next start"};
            end
        join
        problems = {problems, run_problems(1'b0, 4'd0)};

        if (problems.len() != 0)
            record("held_and_cleared", "failed", problems.substr(2, problems.len() - 1));
        else
            record("held_and_cleared", "ok", $sformatf(
                "fail at %0d held for 100 cycles, start in the run ignored, cleared by the next start",
                reference_address));
    endtask

    // A fault-free macro returns one read of the run with one bit inverted, and the controller
    // must fail at that read's address.
    task automatic run_injection(input int index);
        fault_t fault_free;
        string  problems;
        string  details;
        int     address;

        fault_free = '0;
        address = injection_addresses[index];
        power_up_and_reset(fault_free);
        start_run($sformatf("flip %0d %0d", injection_reads[index], injection_bits[index]),
                  injection_offsets[index], injection_bits[index]);

        problems = run_problems(1'b1, 4'(address));
        details = $sformatf("controller %s, bit %0d inverted, expected %s, %0d cycles",
                            outcome(!pass, fail_addr), injection_bits[index],
                            outcome(1'b1, 4'(address)), run_cycles);
        record($sformatf("read_%0d", injection_reads[index]), problems.len() != 0 ? "failed" : "ok",
               {details, problems});
    endtask

    initial begin
        string path;
        string injection_path;

        // An initialised low rst_n raises no event, so reset is asserted after time 0.
        #1 rst_n = 1'b0;

        if (!$value$plusargs("cases=%s", path))
            $fatal(1, "bist_tb: no +cases=FILE given");
        if (!$value$plusargs("injections=%s", injection_path))
            $fatal(1, "bist_tb: no +injections=FILE given");
        if (macro.log_file == 0)
            $fatal(1, "bist_tb: no +access_log=FILE given");
        read_cases(path);
        read_injections(injection_path);
        $display("bist_tb: %0d cases from %s and %0d read injections, t_acc %.2f ns, clock %.1f ns",
                 case_count + 1, path, injection_count, T_ACC, PERIOD);

        for (int index = 0; index < case_count; index++)
            run_case(index);
        run_held_and_cleared();
        for (int index = 0; index < injection_count; index++)
            run_injection(index);

        // The model logs the rising edge that saw the last done in the same time step.
        #(PERIOD / 4.0);
        macro.close_log();

        $display("bist_tb: %0d clock cycles of the watchdog's %0d", clock_cycles, WATCHDOG_CYCLES);
        $display("result cases %0d", cases);
        $display("result failures %0d", failures);
        $display("result misses %0d", misses);
        $finish;
    end

endmodule
