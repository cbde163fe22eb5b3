`timescale 1ns / 1ps

module trim_seq_tb;

    localparam real PERIOD = 78.125;
    localparam int RESET_CLOCKS = 8;
    localparam int INTEGRATE_CLOCKS = 16;

    // {rst, conn, test, dacen, held} in each state
    localparam logic [4:0] RUN_OUT = 5'b01010;
    localparam logic [4:0] RESET_OUT = 5'b11100;
    localparam logic [4:0] INTEGRATE_OUT = 5'b01100;
    localparam logic [4:0] HOLD_OUT = 5'b00101;

    typedef enum {RUN, RESET, INTEGRATE, HOLD, ILLEGAL} mode_t;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic trim_en = 1'b0;
    logic rst, conn, test, dacen, held;

    int checks = 0;
    int failures = 0;

    trim_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    function automatic mode_t decode(logic [4:0] outputs);
        case (outputs)
            RUN_OUT: return RUN;
            RESET_OUT: return RESET;
            INTEGRATE_OUT: return INTEGRATE;
            HOLD_OUT: return HOLD;
            default: return ILLEGAL;
        endcase
    endfunction

    function automatic mode_t now();
        return decode({rst, conn, test, dacen, held});
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // output record
    // The outputs are sampled 1 ns after each rising edge, once every flop has settled, and
    // each run of equal samples is kept as one segment, a mode and its length in clocks.
    int edges = 0;
    int segment_start = 0;
    mode_t current = RUN;
    int segments[$];
    bit recording = 1'b0;

    always @(posedge clk) begin
        edges++;
        #1;
        if (recording) begin
            check(now() != ILLEGAL, $sformatf("illegal outputs %b", {rst, conn, test, dacen, held}));
            if (now() != current) begin
                segments.push_back(current);
                segments.push_back(edges - segment_start);
                current = now();
                segment_start = edges;
            end
        end
    end

    always @(negedge clk)
        if (recording)
            check(now() != ILLEGAL, $sformatf("illegal outputs %b between edges", {rst, conn, test, dacen, held}));

    task automatic start_record();
        @(negedge clk);
        segments.delete();
        current = now();
        segment_start = edges;
        recording = 1'b1;
    endtask

    int expected[$];

    // the recorded or the expected segments as text
    function automatic string show(input bit recorded);
        string text = "";
        mode_t mode;
        int size = recorded ? segments.size() : expected.size();
        int length;
        for (int i = 0; i + 1 < size; i += 2) begin
            mode = mode_t'(recorded ? segments[i] : expected[i]);
            length = recorded ? segments[i + 1] : expected[i + 1];
            if (length == 0)
                text = {text, " ", mode.name(), ":*"};
            else
                text = {text, $sformatf(" %s:%0d", mode.name(), length)};
        end
        return text;
    endfunction

    // expected segments as pairs of mode and length; a length of 0 accepts any length
    function automatic bit segments_match();
        if (segments.size() != expected.size())
            return 1'b0;
        for (int i = 0; i < expected.size(); i += 2)
            if (segments[i] != expected[i]
                    || (expected[i + 1] != 0 && segments[i + 1] != expected[i + 1]))
                return 1'b0;
        return 1'b1;
    endfunction

    task automatic expect_segments(input string what);
        check(segments_match(), $sformatf("%s: segments%s, expected%s", what, show(1), show(0)));
    endtask

    task automatic expect_idle(input string what);
        expected = '{};
        expect_segments(what);
    endtask

    task automatic expect_measurement(input string what, input int hold_clocks);
        expected = '{RUN, 0, RESET, RESET_CLOCKS, INTEGRATE, INTEGRATE_CLOCKS, HOLD, hold_clocks};
        expect_segments(what);
    endtask

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // drive between edges, away from the sampling edge
    task automatic set_trim_en(input logic level);
        @(negedge clk);
        #7;
        trim_en = level;
    endtask

    task automatic reset_dut(input logic level = 1'b0, input int settle = 3);
        recording = 1'b0;
        trim_en = level;
        rst_n = 1'b0;
        clocks(2);
        @(negedge clk);
        rst_n = 1'b1;
        clocks(settle);
    endtask

    // wait for a mode, at most limit clocks
    task automatic wait_mode(input mode_t mode, input int limit);
        int waited = 0;
        while (now() != mode && waited < limit) begin
            clocks(1);
            waited++;
        end
        check(now() == mode, $sformatf("no %s within %0d clocks", mode.name(), limit));
    endtask

    // reset of the sequencer with rst_n asserted mid-cycle in a given mode
    task automatic reset_in(input mode_t mode);
        reset_dut();
        if (mode != RUN) begin
            set_trim_en(1'b1);
            wait_mode(mode, 40);
            clocks(2);
        end
        @(negedge clk);
        #11;
        rst_n = 1'b0;
        #1;
        check(now() == RUN, $sformatf("reset in %s: outputs %b at once", mode.name(),
                                      {rst, conn, test, dacen, held}));
        clocks(2);
        check(now() == RUN, $sformatf("reset in %s: outputs %b held in reset", mode.name(),
                                      {rst, conn, test, dacen, held}));
        trim_en = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        start_record();
        clocks(6);
        expect_idle($sformatf("reset in %s, released with TRIM_EN low", mode.name()));
        check(now() == RUN, $sformatf("reset in %s: not in RUN after release", mode.name()));

        // a full measurement afterwards shows that the count was reset too
        set_trim_en(1'b1);
        wait_mode(HOLD, 40);
        set_trim_en(1'b0);
        clocks(4);
        expect_measurement($sformatf("measurement after reset in %s", mode.name()), 0);
    endtask

    // a TRIM_EN pulse of width ns, starting offset ns after a falling edge
    task automatic pulse(input real offset, input real width, input bit caught);
        reset_dut();
        start_record();
        #(offset);
        trim_en = 1'b1;
        #(width);
        trim_en = 1'b0;
        clocks(RESET_CLOCKS + INTEGRATE_CLOCKS + 8);
        if (caught)
            expect_measurement($sformatf("pulse of %0.1f ns across a rising edge", width), 1);
        else
            expect_idle($sformatf("pulse of %0.1f ns between rising edges", width));
        check(now() == RUN, $sformatf("pulse of %0.1f ns: not back in RUN", width));
    endtask

    int rise_edge;

    initial begin
        // at rest
        reset_dut();
        start_record();
        clocks(40);
        expect_idle("at rest with TRIM_EN low");
        check(now() == RUN, "not in RUN at rest");

        // a full measurement held for 40 clocks
        // TRIM_EN rises between edges, so the synchroniser's two flops and the edge detector put
        // RESET on the third rising edge after it.
        start_record();
        set_trim_en(1'b1);
        rise_edge = edges;
        wait_mode(RESET, 10);
        check(edges - rise_edge == 3, $sformatf("RESET %0d edges after TRIM_EN rose, expected 3",
                                                edges - rise_edge));
        wait_mode(HOLD, 40);
        for (int i = 0; i < 40; i++) begin
            clocks(1);
            check(now() == HOLD && held, "HOLD left while TRIM_EN is high");
        end
        set_trim_en(1'b0);
        rise_edge = edges;
        wait_mode(RUN, 10);
        check(edges - rise_edge == 3, $sformatf("RUN %0d edges after TRIM_EN fell, expected 3",
                                                edges - rise_edge));
        clocks(4);
        expect_measurement("measurement held for 40 clocks", 40 + 3);

        // a second measurement straight after the first
        set_trim_en(1'b1);
        wait_mode(HOLD, 40);
        set_trim_en(1'b0);
        clocks(4);
        expected = '{RUN, 0, RESET, RESET_CLOCKS, INTEGRATE, INTEGRATE_CLOCKS, HOLD, 0,
                     RUN, 0, RESET, RESET_CLOCKS, INTEGRATE, INTEGRATE_CLOCKS, HOLD, 0};
        expect_segments("two measurements in a row");

        // TRIM_EN falling in RUN, before the synchroniser has passed the rise on
        reset_dut();
        start_record();
        set_trim_en(1'b1);
        clocks(1);
        check(now() == RUN, "TRIM_EN falling in RUN: RUN left too early");
        set_trim_en(1'b0);
        check(now() == RUN, "TRIM_EN falling in RUN: RUN left too early");
        clocks(RESET_CLOCKS + INTEGRATE_CLOCKS + 6);
        expect_measurement("TRIM_EN falling in RUN", 1);
        check(now() == RUN, "TRIM_EN falling in RUN: not back in RUN");

        // TRIM_EN falling in RESET or INTEGRATE: the measurement completes at full length and
        // HOLD lasts one clock, as soon as HOLD sees the synchronised low level
        for (int index = 0; index < 2; index++) begin
            mode_t mode;
            mode = index == 0 ? RESET : INTEGRATE;
            reset_dut();
            start_record();
            set_trim_en(1'b1);
            wait_mode(mode, 40);
            clocks(2);
            set_trim_en(1'b0);
            clocks(RESET_CLOCKS + INTEGRATE_CLOCKS + 6);
            expect_measurement($sformatf("TRIM_EN falling in %s", mode.name()), 1);
            check(now() == RUN, $sformatf("TRIM_EN falling in %s: not back in RUN", mode.name()));
        end

        // TRIM_EN falling in RESET and rising again before HOLD: HOLD waits for the next fall
        reset_dut();
        start_record();
        set_trim_en(1'b1);
        wait_mode(RESET, 10);
        set_trim_en(1'b0);
        clocks(3);
        set_trim_en(1'b1);
        wait_mode(HOLD, 40);
        clocks(20);
        check(now() == HOLD, "TRIM_EN high again before HOLD: HOLD left early");
        set_trim_en(1'b0);
        clocks(6);
        expect_measurement("TRIM_EN low and high again in RESET", 0);

        // TRIM_EN pulses shorter than a clock
        // A pulse that spans a rising edge is caught by the first flop and gives one whole
        // measurement, and one that falls between two rising edges is never seen.
        pulse(PERIOD / 2 - 5.0, 10.0, 1'b1);
        pulse(PERIOD / 2 - 0.5, 1.0, 1'b1);
        pulse(PERIOD / 2 - 30.0, PERIOD - 8.0, 1'b1);
        pulse(3.0, 30.0, 1'b0);
        pulse(PERIOD / 2 + 2.0, PERIOD / 2 - 4.0, 1'b0);
        pulse(PERIOD / 2 + 1.0, 0.2, 1'b0);

        // a short pulse in the middle of a measurement is ignored
        reset_dut();
        start_record();
        set_trim_en(1'b1);
        wait_mode(INTEGRATE, 40);
        set_trim_en(1'b0);
        clocks(1);
        @(negedge clk);
        #(PERIOD / 2 - 5.0);
        trim_en = 1'b1;
        #10.0;
        trim_en = 1'b0;
        clocks(INTEGRATE_CLOCKS + 8);
        expect_measurement("short pulse in INTEGRATE", 1);

        // TRIM_EN high across the release of reset
        // The synchroniser starts from 0, so a level that is high at release may start one
        // measurement. Either that measurement or none is accepted, never part of one.
        reset_dut(1'b1, 0);
        start_record();
        clocks(40);
        set_trim_en(1'b0);
        clocks(6);
        check(now() == RUN, "TRIM_EN high at release: not back in RUN");
        expected = '{RUN, 0, RESET, RESET_CLOCKS, INTEGRATE, INTEGRATE_CLOCKS, HOLD, 0};
        if (segments_match()) begin
            check(1'b1, "");
            $display("note: TRIM_EN high at the release of reset starts one measurement");
        end else
            expect_idle("TRIM_EN high at release");

        // reset in every state
        reset_in(RUN);
        reset_in(RESET);
        reset_in(INTEGRATE);
        reset_in(HOLD);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1ms;
        $display("FAIL: time-out");
        $finish;
    end

endmodule
