// Self-checking testbench of hibmon_ctrl around the model's bit sequences.
`timescale 1ns / 1ps

module hibmon_ctrl_tb;

    localparam realtime PERIOD = 976.6;
    localparam int      BITS = 320;
    localparam int      WINDOW_CLOCKS = 258;   // two reset clocks and 256 samples
    localparam int      LATENCY_CLOCKS = 260;  // from the first falling edge after a pin edge
    localparam realtime DOUT_DELAY = 20.0;
    localparam realtime TOLERANCE = 0.001;

    // SEQUENCE NUMBERS
    localparam int NONE = -1, ZERO = 0, PLUS = 1, MINUS = 2, HALF_PLUS = 3, HALF_MINUS = 4;
    localparam int FULL_PLUS = 5, STUCK_LOW = 6, APERIODIC = 7;

    logic       clk, test, sel, dout;
    logic       tm_short, tm_cal, tm_pol, rstb, done, pol;
    logic [8:0] word;

    hibmon_ctrl dut (
        .clk(clk), .test(test), .sel(sel), .dout(dout),
        .tm_short(tm_short), .tm_cal(tm_cal), .tm_pol(tm_pol), .rstb(rstb),
        .word(word), .done(done), .pol(pol)
    );

    initial begin
        clk = 1'b1;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // CASE FILES
    logic       zero_bits [1:BITS];
    logic       plus_bits [1:BITS];
    logic       minus_bits [1:BITS];
    logic       half_plus_bits [1:BITS];
    logic       half_minus_bits [1:BITS];
    logic       full_plus_bits [1:BITS];
    logic       stuck_low_bits [1:BITS];
    logic       aperiodic_bits [1:BITS];
    logic [8:0] words [ZERO:APERIODIC];
    string      folder;

    // FAILURE COUNT
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    task automatic expect_bit(input logic actual, input logic expected, input string what);
        if (actual !== expected)
            fail($sformatf("%s is %b, expected %b", what, actual, expected));
    endtask

    function automatic logic pick(input int source, input int position);
        case (source)
            ZERO:       return zero_bits[position];
            PLUS:       return plus_bits[position];
            MINUS:      return minus_bits[position];
            HALF_PLUS:  return half_plus_bits[position];
            HALF_MINUS: return half_minus_bits[position];
            FULL_PLUS:  return full_plus_bits[position];
            STUCK_LOW:  return stuck_low_bits[position];
            APERIODIC:  return aperiodic_bits[position];
            default:    return 1'bx;
        endcase
    endfunction

    // MODULATOR STAND-IN
    // Decisions taken while RSTB is low are unknown (X), so a sample counted
    // outside the 256 clocks spoils the word.
    int   source = NONE;
    int   position = 0;
    int   override = NONE;
    logic released = 1'b0;

    always @(posedge rstb) released = 1'b1;

    always @(posedge clk) begin
        if (rstb !== 1'b1) begin
            source = NONE;
        end else if (released) begin
            released = 1'b0;
            position = 0;
            if (override != NONE)
                source = override;
            else if (tm_short === 1'b1 && tm_cal === 1'b0)
                source = ZERO;
            else if (tm_cal === 1'b1 && tm_short === 1'b0)
                source = tm_pol === 1'b1 ? PLUS : MINUS;
            else
                source = NONE;
        end
        position++;
        dout <= #(DOUT_DELAY) position <= BITS ? pick(source, position) : 1'bx;
    end

    // CORE LINE MONITOR
    realtime last_fall = 0.0;

    always @(negedge clk) last_fall = $realtime;

    always @(tm_short, tm_cal, tm_pol, rstb)
        if ($realtime != last_fall)
            fail($sformatf("core lines moved to %b%b%b rstb=%b away from a falling CLK edge",
                           tm_short, tm_cal, tm_pol, rstb));

    // TASKS
    task automatic after_fall;
        @(negedge clk);
        #1;
    endtask

    task automatic release_test(input realtime offset, output realtime pin, output realtime first);
        @(negedge clk);
        #(offset);
        test = 1'b1;
        pin = $realtime;
        first = last_fall + PERIOD;
    endtask

    task automatic change_sel(input logic value, input realtime offset, output realtime pin, output realtime first);
        @(negedge clk);
        #(offset);
        sel = value;
        pin = $realtime;
        first = last_fall + PERIOD;
    endtask

    // Waits for DONE, checks the restart, the latency and that WORD was not
    // written in between. A DONE still high from the last window must fall at
    // the restart edge, two clocks after the first falling edge past the pin.
    task automatic expect_done(input realtime pin, input realtime first, input int expected,
                               input logic expected_pol, input string label);
        int         clocks = 0;
        logic       cleared;
        logic       stuck = 1'b0;
        logic       restart_edge;
        logic [8:0] held;
        realtime    latency;

        held = word;
        cleared = done !== 1'b1;
        while (clocks < LATENCY_CLOCKS + 4 && !stuck && !(cleared && done === 1'b1)) begin
            after_fall();
            clocks++;
            restart_edge = last_fall > first + 2 * PERIOD - TOLERANCE
                           && last_fall < first + 2 * PERIOD + TOLERANCE;
            if (restart_edge)
                expect_bit(rstb, 1'b0, {label, ": RSTB at the restart edge"});
            if (!cleared) begin
                if (done !== 1'b1) begin
                    cleared = 1'b1;
                    if (!restart_edge)
                        fail($sformatf("%s: DONE cleared %0.1f ns after the pin, not at the restart edge",
                                       label, last_fall - pin));
                end else if (last_fall > first + 2 * PERIOD) begin
                    fail($sformatf("%s: DONE not cleared by the restart", label));
                    stuck = 1'b1;
                end
            end
            if (done !== 1'b1 && word !== held)
                fail($sformatf("%s: WORD changed to %0d before DONE", label, word));
        end

        if (!stuck && (done !== 1'b1 || !cleared)) begin
            fail($sformatf("%s: no DONE within %0d clocks", label, clocks));
        end else if (!stuck) begin
            latency = last_fall - pin;
            $display("latency %s: pin at %0.1f ns after a falling edge, DONE after %0.1f ns (%0.3f clocks)",
                     label, PERIOD - (first - pin), latency, latency / PERIOD);
            if (last_fall - first - LATENCY_CLOCKS * PERIOD > TOLERANCE
                    || first + LATENCY_CLOCKS * PERIOD - last_fall > TOLERANCE)
                fail($sformatf("%s: DONE %0.1f ns after the pin, expected %0.1f ns", label, latency,
                               first + LATENCY_CLOCKS * PERIOD - pin));
            if (word !== expected)
                fail($sformatf("%s: WORD is %0d, expected %0d", label, word, expected));
            expect_bit(pol, expected_pol, {label, ": POL"});
        end
    endtask

    // From the edge that writes a word: the next window's reset clocks, WORD
    // held for 257 clocks, then the next word.
    task automatic hold_then_next(input int expected, input logic expected_pol, input string label);
        logic [8:0] held;
        logic       held_pol;

        held = word;
        held_pol = pol;
        expect_bit(rstb, 1'b0, {label, ": RSTB at the window start"});
        for (int clock = 1; clock < WINDOW_CLOCKS; clock++) begin
            after_fall();
            expect_bit(rstb, clock >= 2, $sformatf("%s: RSTB %0d clocks into the window", label, clock));
            if (word !== held || pol !== held_pol || done !== 1'b1)
                fail($sformatf("%s: WORD %0d POL %b DONE %b not held %0d clocks after the write",
                               label, word, pol, done, clock));
        end
        after_fall();
        if (word !== expected || pol !== expected_pol || done !== 1'b1)
            fail($sformatf("%s: WORD %0d POL %b DONE %b, expected %0d %b 1",
                           label, word, pol, done, expected, expected_pol));
    endtask

    // Waits for the falling edge a number of clocks before a window's last
    // edge, and changes SEL 500 ns after it.
    task automatic change_sel_before_end(input logic value, input realtime window_end, input int clocks,
                                         output realtime pin, output realtime first);
        while (last_fall < window_end - (clocks + 1) * PERIOD - TOLERANCE)
            after_fall();
        if (last_fall > window_end - (clocks + 1) * PERIOD + TOLERANCE)
            fail($sformatf("SEL change %0d clocks before a window's end: edge already passed", clocks));
        change_sel(value, 500.0, pin, first);
    endtask

    // The window still completes on its last edge when the restart comes one
    // edge later.
    task automatic expect_end_before_restart(input realtime window_end, input int expected,
                                             input logic expected_pol, input string label);
        while (last_fall < window_end - TOLERANCE)
            after_fall();
        if (last_fall > window_end + TOLERANCE)
            fail($sformatf("%s: window end already passed", label));
        if (word !== expected || pol !== expected_pol || done !== 1'b1)
            fail($sformatf("%s: WORD %0d POL %b DONE %b at the window's end, expected %0d %b 1",
                           label, word, pol, done, expected, expected_pol));
    endtask

    task automatic expect_lines(input logic short_level, input logic cal_level, input logic pol_level,
                                input logic rstb_level, input string label);
        expect_bit(tm_short, short_level, {label, ": TM_SHORT"});
        expect_bit(tm_cal, cal_level, {label, ": TM_CAL"});
        expect_bit(tm_pol, pol_level, {label, ": TM_POL"});
        expect_bit(rstb, rstb_level, {label, ": RSTB"});
    endtask

    // CASES
    realtime pin, first, window_end;
    realtime offsets [0:5];
    int      unknown;
    int      ones;
    logic [14:0] outputs;

    initial begin
        offsets[0] = 10.0;
        offsets[1] = 200.0;
        offsets[2] = 450.0;
        offsets[3] = 500.0;
        offsets[4] = 700.0;
        offsets[5] = 960.0;
        #0.5;
        if (!$value$plusargs("cases=%s", folder))
            folder = "tests/cases/logic";
        $readmemb({folder, "/zero.mem"}, zero_bits);
        $readmemb({folder, "/plus.mem"}, plus_bits);
        $readmemb({folder, "/minus.mem"}, minus_bits);
        $readmemb({folder, "/half_plus.mem"}, half_plus_bits);
        $readmemb({folder, "/half_minus.mem"}, half_minus_bits);
        $readmemb({folder, "/full_plus.mem"}, full_plus_bits);
        $readmemb({folder, "/stuck_low.mem"}, stuck_low_bits);
        $readmemb({folder, "/aperiodic.mem"}, aperiodic_bits);
        $readmemh({folder, "/words.mem"}, words);
        for (int source = ZERO; source <= APERIODIC; source++) begin
            ones = 0;
            for (int position = 1; position <= BITS; position++) begin
                if (pick(source, position) !== 1'b0 && pick(source, position) !== 1'b1)
                    fail($sformatf("case file %0d: bit %0d is not 0 or 1", source, position));
                if (position <= 256 && pick(source, position) === 1'b1)
                    ones++;
            end
            if (words[source] !== ones)
                fail($sformatf("case file %0d: word %0d is not the ones count %0d", source, words[source], ones));
        end

        // RESET FROM THE UNINITIALISED STATE
        test = 1'b0;
        sel = 1'b0;
        after_fall();
        outputs = {tm_short, tm_cal, tm_pol, rstb, word, done, pol};
        unknown = 0;
        foreach (outputs[bit_index])
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                unknown++;
        $display("unknown_outputs = %0d", unknown);
        expect_lines(1'b0, 1'b0, 1'b0, 1'b1, "idle after reset");
        expect_bit(done, 1'b0, "idle after reset: DONE");
        after_fall();

        // ZERO CODE
        release_test(100.0, pin, first);
        expect_done(pin, first, words[ZERO], 1'b0, "zero code");
        expect_lines(1'b1, 1'b0, 1'b0, 1'b0, "zero code, next window");
        hold_then_next(words[ZERO], 1'b0, "zero code, second window");
        expect_lines(1'b1, 1'b0, 1'b0, 1'b0, "zero code, third window");

        // GAIN CODE
        test = 1'b0;
        repeat (3) after_fall();
        sel = 1'b1;
        repeat (3) after_fall();
        release_test(300.0, pin, first);
        repeat (100) after_fall();
        expect_lines(1'b0, 1'b1, 1'b1, 1'b1, "gain code, first window");
        expect_done(pin, first, words[PLUS], 1'b1, "gain code, +3/4 window");
        expect_lines(1'b0, 1'b1, 1'b0, 1'b0, "gain code, second window");
        hold_then_next(words[MINUS], 1'b0, "gain code, -3/4 window");
        expect_lines(1'b0, 1'b1, 1'b1, 1'b0, "gain code, third window");
        hold_then_next(words[PLUS], 1'b1, "gain code, third window");

        // SEL CHANGED MID-WINDOW
        repeat (100) after_fall();
        change_sel(1'b0, 250.0, pin, first);
        expect_done(pin, first, words[ZERO], 1'b0, "SEL change to zero code");
        expect_lines(1'b1, 1'b0, 1'b0, 1'b0, "SEL change to zero code, next window");

        repeat (150) after_fall();
        change_sel(1'b1, 700.0, pin, first);
        expect_done(pin, first, words[PLUS], 1'b1, "SEL change to gain code");
        hold_then_next(words[MINUS], 1'b0, "SEL change to gain code, -3/4 window");

        // TEST DROPPED MID-WINDOW
        repeat (50) after_fall();
        #600 test = 1'b0;
        #1 expect_bit(done, 1'b0, "TEST drop: DONE at once");
        #(last_fall + PERIOD - 1.0 - $realtime);
        expect_lines(1'b0, 1'b1, 1'b1, 1'b1, "TEST drop: lines before the next falling edge");
        @(negedge clk);
        #1 expect_lines(1'b0, 1'b0, 1'b0, 1'b1, "TEST drop: idle after the next falling edge");
        repeat (3) after_fall();
        expect_lines(1'b0, 1'b0, 1'b0, 1'b1, "TEST low: idle");
        expect_bit(done, 1'b0, "TEST low: DONE");

        // TEST RELEASED ACROSS THE PERIOD
        foreach (offsets[index]) begin
            sel = index % 2;
            repeat (3) after_fall();
            release_test(offsets[index], pin, first);
            expect_done(pin, first, index % 2 ? words[PLUS] : words[ZERO], index % 2,
                        $sformatf("TEST release %0.0f ns", offsets[index]));
            test = 1'b0;
        end

        // SEL CHANGED ACROSS THE PERIOD
        sel = 1'b0;
        repeat (3) after_fall();
        test = 1'b1;
        foreach (offsets[index]) begin
            repeat (20) after_fall();
            change_sel(!sel, offsets[index], pin, first);
            expect_done(pin, first, sel ? words[PLUS] : words[ZERO], sel,
                        $sformatf("SEL change %0.0f ns", offsets[index]));
        end
        test = 1'b0;

        // RESTART AT A WINDOW'S END
        // A SEL edge three clocks before a window's last edge restarts on that
        // edge, and no word is written there. Two clocks before, the window
        // completes and the restart follows on the next edge.
        sel = 1'b0;
        repeat (3) after_fall();
        release_test(100.0, pin, first);
        window_end = first + LATENCY_CLOCKS * PERIOD;
        change_sel_before_end(1'b1, window_end, 3, pin, first);
        expect_done(pin, first, words[PLUS], 1'b1, "SEL change three clocks before a window's end");
        expect_lines(1'b0, 1'b1, 1'b0, 1'b0, "SEL change three clocks before a window's end, next window");

        window_end = last_fall + WINDOW_CLOCKS * PERIOD;
        change_sel_before_end(1'b0, window_end, 2, pin, first);
        expect_end_before_restart(window_end, words[MINUS], 1'b0, "SEL change two clocks before a window's end");
        expect_done(pin, first, words[ZERO], 1'b0, "SEL change two clocks before a window's end");
        expect_lines(1'b1, 1'b0, 1'b0, 1'b0, "SEL change two clocks before a window's end, next window");
        test = 1'b0;

        // END CODES AND A NON-PERIODIC INPUT
        // Consecutive windows take WORD from 256 to 0, then to a word that a
        // window shifted by one clock would change.
        override = FULL_PLUS;
        repeat (3) after_fall();
        release_test(400.0, pin, first);
        expect_done(pin, first, words[FULL_PLUS], 1'b0, "+1 input");
        override = STUCK_LOW;
        hold_then_next(words[STUCK_LOW], 1'b0, "DOUT stuck low");
        override = APERIODIC;
        hold_then_next(words[APERIODIC], 1'b0, "+0.3 input");
        test = 1'b0;

        // OTHER INPUTS
        sel = 1'b0;
        override = HALF_PLUS;
        repeat (3) after_fall();
        release_test(400.0, pin, first);
        expect_done(pin, first, words[HALF_PLUS], 1'b0, "+1/2 input");
        test = 1'b0;
        override = HALF_MINUS;
        repeat (3) after_fall();
        release_test(400.0, pin, first);
        expect_done(pin, first, words[HALF_MINUS], 1'b0, "-1/2 input");
        test = 1'b0;
        override = NONE;
        repeat (3) after_fall();

        $display("failures = %0d", failures);
        $finish;
    end

    // Stops a run that hangs, and its missing lines fail it.
    initial begin
        #(20000 * PERIOD);
        $display("FAIL at %0.1f ns: watchdog", $realtime);
        $finish;
    end

endmodule
