// Self-checking testbench of the trim search around the behavioral macro.

`timescale 1ns / 1ps

module trim_search_tb;

    localparam real PERIOD_NS = 20.0;
    // the longest pass tries 8 codes of 33 cycles and one inverse burst
    localparam int  PASS_TIMEOUT = 400;
    localparam int  RESET_CYCLES = 3;

    // search and macro pins
    logic       clk        = 1'b0;
    logic       rst_n      = 1'b1;
    logic       start      = 1'b0;
    logic       pass_hot   = 1'b0;
    logic [3:0] limit_code = 4'd0;
    logic       wake       = 1'b0;
    logic       cs, we;
    logic [5:0] addr;
    logic [3:0] din, dout;
    logic [2:0] trim;
    logic       busy;
    logic [2:0] cold_code, hot_code, final_code;
    logic       cold_valid, hot_valid, final_valid, flag;

    trim_search search (.*);
    arntrack macro (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // failures
    int    failures = 0;
    string group    = "setup";

    function automatic void fail(input string message);
        failures++;
        $display("FAIL %s: %s", group, message);
    endfunction

    // Icarus 13's $isunknown reports some fully known concatenations as unknown, so a reduction
    // XOR, which is X whenever any bit is X or Z, is used instead.
    function automatic bit outputs_unknown();
        return (^{cs, we, addr, din, trim, busy, cold_code, cold_valid, hot_code, hot_valid,
                  final_code, final_valid, flag}) === 1'bx;
    endfunction

    function automatic string temperature(input bit hot);
        if (hot)
            return "hot";
        return "cold";
    endfunction

    function automatic string pin_state();
        if (!busy)
            return "idle";
        if (cs && we)
            return "write";
        if (cs)
            return "read";
        return "check";
    endfunction

    // unknown outputs
    // Watched at both clock edges from the first reset on, and reported once per episode so that
    // a stuck X counts as one failure.
    bit watch_unknown = 1'b0;
    bit was_unknown   = 1'b0;

    always @(clk) begin
        if (watch_unknown) begin
            if (outputs_unknown() && !was_unknown)
                fail($sformatf("unknown output at %0t ps", $time));
            was_unknown = outputs_unknown();
        end
    end

    // access protocol
    // Every burst is 16 accesses to the checkerboard addresses in order, at one code, and a write
    // burst carries the checkerboard or its inverse. The codes and patterns of the write bursts
    // are kept for run_pass to compare with the codes that the die should make the search try.
    logic [3:0] burst_word = 4'd0;
    logic       burst_write;
    logic       burst_inverse;
    logic [2:0] burst_code;
    logic [2:0] trim_before;
    string      tried = "";
    bit         protocol_reported = 1'b0;

    function automatic logic [3:0] checkerboard(input logic odd, input logic inverse);
        return (odd ^ inverse) ? 4'b1010 : 4'b0101;
    endfunction

    function automatic string burst_name(input int code, input bit inverse);
        if (inverse)
            return $sformatf(" %0di", code);
        return $sformatf(" %0d", code);
    endfunction

    function automatic void protocol_fail(input string message);
        if (!protocol_reported)
            fail(message);
        protocol_reported = 1'b1;
    endfunction

    always @(negedge clk)
        trim_before = trim;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            burst_word = 4'd0;
        end else if (cs === 1'b1) begin
            if (addr !== {burst_word, burst_word[1:0]})
                protocol_fail($sformatf("access at address %0d where word %0d was due", addr, burst_word));
            if (trim !== trim_before)
                protocol_fail("trim changed in the cycle before an access");
            if (burst_word == 4'd0) begin
                burst_write = we;
                burst_code  = trim;
                if (we === 1'b1) begin
                    burst_inverse = (din === 4'b1010);
                    tried = {tried, burst_name(trim, burst_inverse)};
                end
            end else if (we !== burst_write || trim !== burst_code) begin
                protocol_fail("write enable or trim changed inside a burst");
            end
            if (we === 1'b1 && din !== checkerboard(burst_word[0], burst_inverse))
                protocol_fail($sformatf("word %0d written as %b", burst_word, din));
            burst_word = burst_word + 4'd1;
        end
    end

    // reset
    function automatic string reset_problem();
        if (outputs_unknown())
            return "an output is unknown";
        if (cs !== 1'b0)
            return "cs is high";
        if (busy !== 1'b0)
            return "busy is high";
        if (cold_valid !== 1'b0 || hot_valid !== 1'b0)
            return "a pass result is still valid";
        if (final_valid !== 1'b0)
            return "final_valid is high";
        if (flag !== 1'b0)
            return "flag is high";
        return "";
    endfunction

    // Called with rst_n just asserted. Checks the outputs at once, at every clock edge while reset
    // is held, and for a few cycles after its release at a falling edge.
    task automatic hold_reset(input string where);
        string problem;
        bit    reported = 1'b0;

        #0.1;
        problem = reset_problem();
        repeat (2 * RESET_CYCLES + 1) begin
            if (problem != "" && !reported) begin
                fail($sformatf("reset %s: %s while reset is held", where, problem));
                reported = 1'b1;
            end
            @(clk);
            problem = reset_problem();
        end

        @(negedge clk);
        rst_n = 1'b1;
        repeat (2 * RESET_CYCLES) begin
            @(clk);
            problem = reset_problem();
            if (problem != "" && !reported) begin
                fail($sformatf("reset %s: %s after release", where, problem));
                reported = 1'b1;
            end
        end
    endtask

    task automatic quick_reset();
        @(negedge clk);
        rst_n = 1'b0;
        hold_reset("before a die");
    endtask

    // passes
    task automatic pulse_start(input bit hot);
        @(negedge clk);
        pass_hot = hot;
        start    = 1'b1;
        @(negedge clk);
        start = 1'b0;
        // the search must have sampled pass_hot with start
        pass_hot = !hot;
    endtask

    // Runs one pass at the macro's given temperature, and checks that the search tried exactly
    // the codes and patterns that the die's passing code there calls for (written as " 7 6 5 5i"
    // for a die that passes at 5, where i marks the inverse checkerboard).
    task automatic run_pass(input bit hot, input int die_code);
        int    cycles = 0;
        string expected = "";

        macro.set_hot(hot);
        tried = "";
        protocol_reported = 1'b0;
        pulse_start(hot);
        if (busy !== 1'b1)
            fail($sformatf("%s pass did not start", temperature(hot)));
        if ((hot ? hot_valid : cold_valid) !== 1'b0)
            fail($sformatf("%s result not cleared when its pass started", temperature(hot)));

        while (busy === 1'b1 && cycles < PASS_TIMEOUT) begin
            @(negedge clk);
            cycles++;
        end
        if (busy !== 1'b0) begin
            fail($sformatf("%s pass still busy after %0d cycles", temperature(hot), cycles));
            return;
        end

        for (int code = 7; code >= 0 && code >= die_code; code--) begin
            expected = {expected, burst_name(code, 1'b0)};
            if (code == die_code)
                expected = {expected, burst_name(code, 1'b1)};
        end
        if (tried != expected)
            fail($sformatf("%s pass wrote the checkerboard at%s, expected at%s", temperature(hot),
                           tried, expected));
    endtask

    task automatic run_die(input int cold_die, input int hot_die, input int limit, input bit hot_first);
        macro.set_die(cold_die, hot_die);
        limit_code = limit;
        quick_reset();
        if (hot_first) begin
            run_pass(1'b1, hot_die);
            run_pass(1'b0, cold_die);
        end else begin
            run_pass(1'b0, cold_die);
            run_pass(1'b1, hot_die);
        end
    endtask

    // Expected codes of -1 mean that the pass found no code, or that there is no final code.
    task automatic expect_results(input string name, input int cold_expected, input int hot_expected,
                                  input int final_expected, input bit flag_expected);
        string found, wanted;

        found = $sformatf("cold %0d/%0d hot %0d/%0d final %0d/%0d flag %0d", cold_code, cold_valid,
                          hot_code, hot_valid, final_code, final_valid, flag);
        wanted = $sformatf("cold %0d hot %0d final %0d flag %0d", cold_expected, hot_expected,
                           final_expected, flag_expected);
        if (outputs_unknown()
                || cold_valid !== (cold_expected >= 0)
                || (cold_expected >= 0 && cold_code !== cold_expected[2:0])
                || hot_valid !== (hot_expected >= 0)
                || (hot_expected >= 0 && hot_code !== hot_expected[2:0])
                || final_valid !== (final_expected >= 0 && !flag_expected)
                || (final_expected >= 0 && final_code !== final_expected[2:0])
                || flag !== flag_expected)
            fail($sformatf("%s: found %s, expected %s", name, found, wanted));
    endtask

    task automatic die_case(input string name, input int cold_die, input int hot_die, input int limit,
                            input int final_expected, input bit flag_expected);
        run_die(cold_die, hot_die, limit, 1'b0);
        expect_results(name, cold_die, hot_die, final_expected, flag_expected);
    endtask

    // reset inside a pass
    // Starts a pass and asserts reset offset_ns after the falling edge in the given cycle spent in
    // that state, so the search is in that state when reset arrives.
    task automatic reset_in(input bit hot, input string state, input int occurrence, input real offset_ns);
        int seen   = 0;
        int cycles = 0;
        string where;

        where = $sformatf("in %s pass, %s cycle %0d", temperature(hot), state, occurrence);
        macro.set_hot(hot);
        pulse_start(hot);
        if (pin_state() == state)
            seen++;
        while (seen < occurrence && cycles < PASS_TIMEOUT) begin
            @(negedge clk);
            cycles++;
            if (pin_state() == state)
                seen++;
        end
        if (seen < occurrence) begin
            fail($sformatf("reset %s: the pass never got there", where));
            quick_reset();
            return;
        end
        #(offset_ns);
        rst_n = 1'b0;
        hold_reset(where);
    endtask

    // Reset during the high phase of a write, while the macro is writing.
    task automatic reset_mid_write(input bit hot, input int occurrence);
        int seen   = 0;
        int cycles = 0;

        macro.set_hot(hot);
        pulse_start(hot);
        while (seen < occurrence && cycles < PASS_TIMEOUT) begin
            @(negedge clk);
            cycles++;
            if (pin_state() == "write")
                seen++;
        end
        @(posedge clk);
        #(PERIOD_NS / 4);
        rst_n = 1'b0;
        hold_reset($sformatf("in %s pass, mid-write %0d", temperature(hot), occurrence));
    endtask

    // R5 positions: the first cycle in each state, one a few codes in, and one late in the pass
    // (the R5 die passes at 2 cold and 5 hot, so its cold pass has 7 bursts of each kind and 7
    // checks, and its hot pass 4). Reset comes at the falling edge, just after it, or just before
    // the next rising edge.
    function automatic string state_name(input int index);
        case (index)
            0: return "write";
            1: return "read";
            default: return "check";
        endcase
    endfunction

    function automatic real offset_ns(input int index);
        case (index)
            0: return 3.0;
            1: return 0.0;
            default: return 9.0;
        endcase
    endfunction

    function automatic int occurrence(input int state_index, input int hot, input int index);
        if (index == 0)
            return 1;
        if (state_index == 2)
            return (index == 1) ? 2 : (hot ? 4 : 7);
        return (index == 1) ? 9 : (hot ? 60 : 100);
    endfunction

    // After any reset only the passes run since then may count, so the hot pass alone must give
    // no final code and no flag, and the cold pass after it completes the die.
    task automatic after_reset(input string name);
        run_pass(1'b1, 5);
        expect_results({name, ", hot pass alone"}, -1, 5, -1, 1'b0);
        run_pass(1'b0, 2);
        expect_results({name, ", both passes"}, 2, 5, 1, 1'b0);
    endtask

    // macro model
    logic       model_cs   = 1'b0;
    logic       model_we   = 1'b0;
    logic       model_wake = 1'b0;
    logic [5:0] model_addr = 6'd0;
    logic [3:0] model_din  = 4'd0;
    logic [2:0] model_trim = 3'd7;
    logic [3:0] model_dout;

    arntrack model (.clk, .cs(model_cs), .we(model_we), .addr(model_addr), .din(model_din),
                    .dout(model_dout), .trim(model_trim), .wake(model_wake));

    task automatic model_access(input bit write, input logic [5:0] address, input logic [3:0] data);
        @(negedge clk);
        model_cs   = 1'b1;
        model_we   = write;
        model_addr = address;
        model_din  = data;
        @(negedge clk);
        model_cs = 1'b0;
    endtask

    task automatic expect_dout(input string what, input logic [3:0] value);
        if (model_dout !== value)
            fail($sformatf("%s: dout %b, expected %b", what, model_dout, value));
    endtask

    task automatic check_model();
        group = "macro model";
        model.set_die(3, 1);
        @(negedge clk);
        expect_dout("asleep", 4'bxxxx);
        model_access(1'b1, 6'd9, 4'b0110);
        model_wake = 1'b1;
        @(negedge clk);
        expect_dout("awake before a read", 4'bxxxx);

        // write and read timing
        model_access(1'b1, 6'd9, 4'b1100);
        model_trim = 3'd3;
        @(negedge clk);
        model_cs   = 1'b1;
        model_we   = 1'b0;
        model_addr = 6'd9;
        @(posedge clk);
        #(5.9);
        expect_dout("5.9 ns after a read", 4'bxxxx);
        #(0.2);
        expect_dout("6.1 ns after a read", 4'b1100);
        @(negedge clk);
        model_cs = 1'b0;
        model_access(1'b1, 6'd9, 4'b0011);
        expect_dout("held after a write", 4'b1100);

        // trim margin, weak bit 0 in every word
        model_trim = 3'd4;
        model_access(1'b0, 6'd9, 4'd0);
        #(10);
        expect_dout("cold read above the passing code", 4'b0010);
        model.set_hot(1'b1);
        model_trim = 3'd1;
        model_access(1'b0, 6'd9, 4'd0);
        #(10);
        expect_dout("hot read at the passing code", 4'b0011);
        model_trim = 3'd2;
        model_access(1'b0, 6'd9, 4'd0);
        #(10);
        expect_dout("hot read above the passing code", 4'b0010);
        model.set_weak_cell(9, 2);
        model_access(1'b1, 6'd5, 4'b1001);
        model_access(1'b0, 6'd5, 4'd0);
        #(10);
        expect_dout("read of a word without the weak cell", 4'b1001);
        model_access(1'b0, 6'd9, 4'd0);
        #(10);
        expect_dout("read of the weak cell's word", 4'b0111);
        model.set_weak_cell(-1, 0);

        // sleep keeps data and ignores the pins
        model_trim = 3'd0;
        model_wake = 1'b0;
        #(1);
        expect_dout("asleep after reads", 4'bxxxx);
        model_access(1'b1, 6'd9, 4'b1111);
        model_wake = 1'b1;
        @(negedge clk);
        expect_dout("awake again before a read", 4'bxxxx);
        model_access(1'b0, 6'd9, 4'd0);
        #(10);
        expect_dout("read after sleep", 4'b0011);
    endtask

    // dice from the model
    task automatic check_dice();
        string path, name;
        int    file, count, read_count, fields, index;
        int    cold_die, hot_die, limit, cold_expected, hot_expected, final_expected, flag_expected;

        group = "dice";
        if (!$value$plusargs("vectors=%s", path)) begin
            fail("no +vectors=PATH given");
            return;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            fail($sformatf("cannot open %s", path));
            return;
        end
        if ($fscanf(file, "dice %d\n", count) != 1 || count < 1) begin
            fail($sformatf("%s does not begin with a die count", path));
            $fclose(file);
            return;
        end

        read_count = 0;
        for (index = 0; index < count; index++) begin
            fields = $fscanf(file, "%s %d %d %d %d %d %d %d\n", name, cold_die, hot_die, limit,
                             cold_expected, hot_expected, final_expected, flag_expected);
            if (fields != 8) begin
                fail($sformatf("line %0d of %s is not a die", index + 2, path));
                break;
            end
            if (cold_die < -1 || cold_die > 7 || hot_die < -1 || hot_die > 7 || limit < 0 || limit > 8) begin
                fail($sformatf("%s: die out of range", name));
                continue;
            end
            // the weak cell walks through the tested words and bits
            macro.set_weak_cell(4 * (index % 16) + index % 4, (index / 16) % 4);
            run_die(cold_die, hot_die, limit, index % 2);
            expect_results(name, cold_expected, hot_expected, final_expected, flag_expected[0]);
            read_count++;
        end
        if (read_count != count)
            fail($sformatf("%0d of %0d dice checked", read_count, count));
        else if ($fscanf(file, "%s", name) == 1)
            fail($sformatf("%s has more lines than its count", path));
        $fclose(file);
        macro.set_weak_cell(-1, 0);
        $display("dice checked: %0d", read_count);
    endtask

    initial begin
        // power-up
        #1;
        rst_n = 1'b0;
        watch_unknown = 1'b1;
        hold_reset("at power-up");
        wake = 1'b1;

        check_model();

        group = "review R4";
        die_case("7 and 7", 7, 7, 0, 6, 1'b0);
        die_case("1 and 4", 1, 4, 0, 0, 1'b0);
        die_case("4 and 1", 4, 1, 0, 0, 1'b0);
        die_case("0 and 4", 0, 4, 0, -1, 1'b1);
        die_case("4 and 0", 4, 0, 0, -1, 1'b1);
        die_case("no code cold", -1, 5, 0, -1, 1'b1);
        die_case("no code hot", 5, -1, 0, -1, 1'b1);
        die_case("no code at either", -1, -1, 0, -1, 1'b1);

        group = "access limit";
        die_case("final 3, limit 3", 4, 6, 3, 3, 1'b0);
        die_case("final 3, limit 4", 4, 6, 4, 3, 1'b1);
        die_case("final 6, limit 6", 7, 7, 6, 6, 1'b0);
        die_case("final 6, limit 7", 7, 7, 7, 6, 1'b1);
        die_case("final 0, limit 1", 1, 1, 1, 0, 1'b1);
        die_case("no code meets access", 7, 7, 8, 6, 1'b1);

        group = "pass order";
        run_die(3, 6, 0, 1'b1);
        expect_results("hot first", 3, 6, 2, 1'b0);
        run_die(6, 3, 0, 1'b1);
        expect_results("hot first, hot slower", 6, 3, 2, 1'b0);
        run_die(-1, 6, 0, 1'b1);
        expect_results("hot first, cold finds nothing", -1, 6, -1, 1'b1);

        group = "rerun";
        run_die(5, 6, 0, 1'b0);
        macro.set_die(3, 6);
        run_pass(1'b0, 3);
        expect_results("cold rerun, slower", 3, 6, 2, 1'b0);
        macro.set_die(-1, 6);
        run_pass(1'b0, -1);
        expect_results("cold rerun, nothing found", -1, 6, -1, 1'b1);
        macro.set_die(5, 6);
        run_pass(1'b0, 5);
        expect_results("cold rerun clears the flag", 5, 6, 4, 1'b0);
        macro.set_die(5, 2);
        run_pass(1'b1, 2);
        expect_results("hot rerun", 5, 2, 1, 1'b0);

        group = "start while busy";
        macro.set_die(4, 4);
        limit_code = 4'd0;
        quick_reset();
        macro.set_hot(1'b0);
        pulse_start(1'b0);
        repeat (20) @(negedge clk);
        pulse_start(1'b1);
        repeat (PASS_TIMEOUT) begin
            if (busy !== 1'b1)
                break;
            @(negedge clk);
        end
        expect_results("hot start ignored", 4, -1, -1, 1'b0);

        // R5: reset in every state of both passes, then the hot pass alone must not give a code
        group = "review R5";
        limit_code = 4'd0;
        macro.set_die(2, 5);
        quick_reset();
        rst_n = 1'b0;
        hold_reset("in idle before any pass");
        after_reset("reset before any pass");

        for (int pass_index = 0; pass_index < 2; pass_index++) begin
            for (int state_index = 0; state_index < 3; state_index++) begin
                for (int occurrence_index = 0; occurrence_index < 3; occurrence_index++) begin
                    int cycle;

                    cycle = occurrence(state_index, pass_index, occurrence_index);
                    quick_reset();
                    if (pass_index == 1)
                        run_pass(1'b0, 2);
                    reset_in(pass_index, state_name(state_index), cycle, offset_ns(occurrence_index));
                    after_reset($sformatf("reset in %s pass, %s cycle %0d", temperature(pass_index),
                                          state_name(state_index), cycle));
                end
            end

            quick_reset();
            if (pass_index == 1)
                run_pass(1'b0, 2);
            reset_mid_write(pass_index, 20);
            after_reset($sformatf("reset mid-write in %s pass", temperature(pass_index)));
        end

        quick_reset();
        run_pass(1'b0, 2);
        @(negedge clk);
        #(3);
        rst_n = 1'b0;
        hold_reset("between the passes");
        after_reset("reset between the passes");

        macro.set_die(-1, 5);
        quick_reset();
        run_pass(1'b0, -1);
        expect_results("cold pass finds nothing", -1, -1, -1, 1'b1);
        #(7);
        rst_n = 1'b0;
        hold_reset("after a flagged pass");
        macro.set_die(2, 5);
        after_reset("reset after a flagged pass");

        check_dice();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
