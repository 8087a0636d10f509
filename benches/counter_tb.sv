// Self-checking testbench of freq_counter around the oscillator model
`timescale 1ps / 1fs

module counter_tb;

    localparam int  COUNT_TOP  = 20'hFFFFF;
    localparam real BAND_LOW   = 5.15e9;
    localparam real BAND_HIGH  = 5.35e9;
    localparam real BAND_MID   = 5.25e9;
    localparam real BAND2_LOW  = 5.47e9;
    localparam real BAND2_HIGH = 5.85e9;
    localparam real BAND2_TOP  = 6.02e9;

    typedef enum int {EXACT, SATURATED, PARTIAL} kind_t;

    logic        REF_CLK = 1'b0;
    logic        RST_N   = 1'b1;
    logic        START   = 1'b0;
    logic [11:0] WINDOW  = '0;
    logic [19:0] COUNT_MIN = '0;
    logic [19:0] COUNT_MAX = '0;

    // Counter under test
    logic        clk_div;
    logic [19:0] COUNT;
    logic        DONE;
    logic        PASS;

    oscillator vco (.clk_div(clk_div));

    freq_counter counter (
        .REF_CLK, .RST_N, .START, .WINDOW, .COUNT_MIN, .COUNT_MAX,
        .clk_div, .COUNT, .DONE, .PASS
    );

    // A second counter whose clk_div is still from power-up until late in the
    // reset test, so that its reset is seen with the oscillator dead
    logic        stopped_clk_div;
    logic [19:0] stopped_count;
    logic        stopped_done;
    logic        stopped_pass;

    oscillator stopped_vco (.clk_div(stopped_clk_div));

    freq_counter stopped_counter (
        .REF_CLK, .RST_N, .START, .WINDOW, .COUNT_MIN, .COUNT_MAX,
        .clk_div(stopped_clk_div), .COUNT(stopped_count), .DONE(stopped_done), .PASS(stopped_pass)
    );

    // REF_CLK
    real ref_period = 10000.0;

    initial forever #(ref_period / 2.0) REF_CLK = ~REF_CLK;

    task automatic set_ref(input real ref_hz);
        ref_period = 1.0e12 / ref_hz;
        repeat (2) @(negedge REF_CLK);
    endtask

    // Unknown outputs, sampled every REF_CLK period once the first reset is asserted
    bit watch   = 1'b0;
    int unknown = 0;

    // Icarus 13 takes $isunknown of a concatenation as true inside an if, so
    // the reduction XOR is used instead.
    function automatic bit any_unknown(input logic [21:0] outputs);
        return (^outputs) === 1'bx;
    endfunction

    always @(negedge REF_CLK) begin
        if (watch && any_unknown({COUNT, DONE, PASS}))
            unknown++;
        if (watch && any_unknown({stopped_count, stopped_done, stopped_pass}))
            unknown++;
    end

    // Results
    int cases    = 0;
    int failures = 0;

    function automatic real gate_count(input real ref_hz, input int window, input real carrier_hz);
        int periods = (window == 0) ? 1 : window;
        return periods / ref_hz * carrier_hz / 8.0;
    endfunction

    function automatic real carrier_for(input real count, input real ref_hz, input int window);
        return count * 8.0 * ref_hz / window;
    endfunction

    task automatic report(input string name, input bit ok, input string figures, input string why);
        cases++;
        if (ok) begin
            $display("case %s: PASS %s", name, figures);
        end else begin
            failures++;
            $display("case %s: FAIL %s why=\"%s\"", name, figures, why);
        end
    endtask

    // One START to DONE sequence. The oscillator stops after stop_after
    // REF_CLK periods when that is not zero.
    task automatic measure(input int window, input int count_min, input int count_max,
                           input int stop_after, output bit finished, output string why);
        int limit = window + 40;
        WINDOW    = 12'(window);
        COUNT_MIN = 20'(count_min);
        COUNT_MAX = 20'(count_max);
        finished  = 1'b0;
        why       = "";

        @(negedge REF_CLK);
        START = 1'b1;
        repeat (4) @(negedge REF_CLK);
        START = 1'b0;
        if (DONE !== 1'b0) begin
            why = "DONE still high four periods after START";
            return;
        end

        for (int period = 1; period <= limit; period++) begin
            @(negedge REF_CLK);
            if (period == stop_after) vco.stop(1'b0);
            if (DONE === 1'b1) begin
                finished = 1'b1;
                break;
            end
        end
        if (!finished) why = "no DONE";
        repeat (2) @(negedge REF_CLK);
    endtask

    // One count, judged. EXACT needs COUNT on one side or the other of the
    // exact count, SATURATED needs all ones, and PARTIAL takes any COUNT.
    task automatic count_case(input string name, input real ref_hz, input int window,
                              input real carrier_hz, input real phase,
                              input int count_min, input int count_max, input kind_t kind,
                              input bit expect_pass, input int stop_after = 0);
        bit    finished;
        bit    ok;
        string why;
        string exact_text = "none";
        string error_text = "none";
        int    unknown_before;
        real   exact;

        if (ref_period != 1.0e12 / ref_hz) set_ref(ref_hz);
        @(posedge REF_CLK);
        if (carrier_hz > 0.0) vco.start(carrier_hz, phase);

        unknown_before = unknown;
        measure(window, count_min, count_max, stop_after, finished, why);
        exact = gate_count(ref_hz, window, carrier_hz);

        ok = finished;
        if (ok && any_unknown({COUNT, DONE, PASS})) begin
            ok  = 1'b0;
            why = "unknown output";
        end
        if (ok && kind == EXACT && COUNT != int'($floor(exact)) && COUNT != int'($ceil(exact))) begin
            ok  = 1'b0;
            why = "COUNT is not a neighbour of the exact count";
        end
        if (ok && kind == SATURATED && COUNT != 20'(COUNT_TOP)) begin
            ok  = 1'b0;
            why = "COUNT is not saturated";
        end
        if (ok && PASS !== expect_pass) begin
            ok  = 1'b0;
            why = "wrong PASS";
        end

        if (kind == EXACT) begin
            exact_text = $sformatf("%.3f", exact);
            error_text = $sformatf("%.3f", COUNT - exact);
        end
        report(name, ok,
               $sformatf("ref_mhz=%.3f window=%0d carrier_ghz=%.6f phase=%.2f min=%0d max=%0d count=%0d exact=%s error=%s done=%b pass=%b expect=%b unknown=%0d",
                         ref_hz / 1.0e6, window, carrier_hz / 1.0e9, phase, count_min, count_max, COUNT, exact_text,
                         error_text, DONE, PASS, expect_pass, unknown - unknown_before),
               why);
    endtask

    // Reset test

    // Watching starts one period into the first reset, since outputs read in
    // the step that asserts RST_N still hold their old values.
    task automatic reset_pulse;
        @(negedge REF_CLK);
        RST_N = 1'b0;
        @(negedge REF_CLK);
        watch = 1'b1;
        repeat (2) @(negedge REF_CLK);
        RST_N = 1'b1;
        repeat (4) @(negedge REF_CLK);
    endtask

    // Outputs straight after a release: cleared and known
    task automatic after_reset(input string name, input int unknown_before);
        bit ok = !any_unknown({COUNT, DONE, PASS}) && !any_unknown({stopped_count, stopped_done, stopped_pass})
                 && COUNT == '0 && DONE == 1'b0 && PASS == 1'b0
                 && stopped_count == '0 && stopped_done == 1'b0 && stopped_pass == 1'b0
                 && unknown == unknown_before;
        report(name, ok,
               $sformatf("count=%0d done=%b pass=%b stopped_count=%0d stopped_done=%b stopped_pass=%b unknown=%0d",
                         COUNT, DONE, PASS, stopped_count, stopped_done, stopped_pass, unknown - unknown_before),
               "outputs unknown or not cleared after reset");
    endtask

    task automatic reset_test;
        bit    ok;
        bit    finished;
        string why;
        int    unknown_before;

        // No flop may start at a set value, or the test below proves nothing
        vco.start(BAND_MID, 0.31);
        repeat (6) @(negedge REF_CLK);
        ok = (COUNT === 20'bx) && (DONE === 1'bx) && (PASS === 1'bx)
             && (stopped_count === 20'bx) && (stopped_done === 1'bx) && (stopped_pass === 1'bx);
        report("reset_starts_unknown", ok,
               $sformatf("count=%0d done=%b pass=%b stopped_count=%0d stopped_done=%b stopped_pass=%b",
                         COUNT, DONE, PASS, stopped_count, stopped_done, stopped_pass),
               "an output was known before the first reset");

        unknown_before = unknown;
        reset_pulse();
        after_reset("reset_from_unknown", unknown_before);

        // The stopped counter must finish a dead count, then count once its clk_div starts
        unknown_before = unknown;
        measure(10, 0, COUNT_TOP, 0, finished, why);
        ok = finished && stopped_done === 1'b1 && stopped_count === '0 && stopped_pass === 1'b0;
        report("reset_stopped_dead_count", ok,
               $sformatf("count=%0d done=%b pass=%b unknown=%0d", stopped_count, stopped_done, stopped_pass,
                         unknown - unknown_before),
               "the counter without clk_div did not finish with COUNT = 0 and PASS = 0");

        stopped_vco.start(BAND_MID, 0.77);
        unknown_before = unknown;
        measure(10, 64, 67, 0, finished, why);
        ok = finished && stopped_done === 1'b1 && stopped_pass === 1'b1
             && (stopped_count == 20'd65 || stopped_count == 20'd66);
        report("reset_stopped_then_running", ok,
               $sformatf("count=%0d exact=65.625 done=%b pass=%b unknown=%0d", stopped_count, stopped_done,
                         stopped_pass, unknown - unknown_before),
               "the counter whose clk_div started after reset did not count");

        // RST_N in the middle of a gate, clocks running
        WINDOW    = 12'd200;
        COUNT_MIN = '0;
        COUNT_MAX = 20'(COUNT_TOP);
        @(negedge REF_CLK);
        START = 1'b1;
        repeat (4) @(negedge REF_CLK);
        START = 1'b0;
        repeat (20) @(negedge REF_CLK);
        unknown_before = unknown;
        reset_pulse();
        after_reset("reset_in_gate", unknown_before);

        // RST_N with clk_div stopped after a good count
        vco.stop(1'b0);
        stopped_vco.stop(1'b1);
        unknown_before = unknown;
        reset_pulse();
        after_reset("reset_clk_div_stopped", unknown_before);
        count_case("reset_clk_div_stopped_count", 100.0e6, 10, 0.0, 0.0, 0, COUNT_TOP, EXACT, 1'b0);
    endtask

    initial begin
        real phase;
        real step_hz;
        int  count_min;
        int  count_max;

        reset_test();

        // Whole-circuit conditions: REF_CLK at 100 MHz, WINDOW = 10
        count_case("whole_run", 100.0e6, 10, BAND_MID, 0.13, 64, 67, EXACT, 1'b1);

        // Fractional counts over the clk_div phase
        for (int step = 0; step < 10; step++) begin
            phase = (step + 0.5) / 10.0;
            count_case($sformatf("fraction_0p1_phase_%0d", step), 100.0e6, 10, carrier_for(65.1, 100.0e6, 10),
                       phase, 64, 67, EXACT, 1'b1);
            count_case($sformatf("fraction_0p9_phase_%0d", step), 100.0e6, 10, carrier_for(65.9, 100.0e6, 10),
                       phase, 64, 67, EXACT, 1'b1);
        end

        // Dead oscillator after a good count, without RST_N between. The
        // limits take zero, so only the acknowledge can stop PASS.
        count_case("dead_low_good", 100.0e6, 10, BAND_MID, 0.41, 0, COUNT_TOP, EXACT, 1'b1);
        vco.stop(1'b0);
        count_case("dead_low", 100.0e6, 10, 0.0, 0.0, 0, COUNT_TOP, EXACT, 1'b0);
        count_case("dead_high_good", 100.0e6, 10, BAND_MID, 0.59, 0, COUNT_TOP, EXACT, 1'b1);
        vco.stop(1'b1);
        count_case("dead_high", 100.0e6, 10, 0.0, 0.0, 0, COUNT_TOP, EXACT, 1'b0);
        count_case("dead_in_gate", 100.0e6, 100, BAND_MID, 0.23, 0, COUNT_TOP, PARTIAL, 1'b0, 30);

        // Gate length extremes at 100 MHz: WINDOW = 0 gives one period
        count_case("window_0", 100.0e6, 0, BAND_MID, 0.61, 6, 7, EXACT, 1'b1);
        count_case("window_4095", 100.0e6, 4095, BAND_MID, 0.29, 26872, 26875, EXACT, 1'b1);

        // Tester window: 50 MHz and WINDOW = 4095 resolve 8 f_REF / WINDOW = 97.7 kHz.
        // The limits are the counts nearest the band's edges, and each carrier
        // sits 1.5 counts inside or outside an edge, so a count of either
        // neighbour gives the same verdict.
        step_hz   = 8.0 * 50.0e6 / 4095;
        count_min = int'(gate_count(50.0e6, 4095, BAND_LOW));
        count_max = int'(gate_count(50.0e6, 4095, BAND_HIGH));
        $display("counter_tb: tester window resolution %.3f kHz, limits %0d to %0d", step_hz / 1.0e3,
                 count_min, count_max);
        count_case("tester_low_inside", 50.0e6, 4095, BAND_LOW + 1.5 * step_hz, 0.47, count_min, count_max,
                   EXACT, 1'b1);
        count_case("tester_low_outside", 50.0e6, 4095, BAND_LOW - 1.5 * step_hz, 0.47, count_min, count_max,
                   EXACT, 1'b0);
        count_case("tester_high_inside", 50.0e6, 4095, BAND_HIGH - 1.5 * step_hz, 0.83, count_min, count_max,
                   EXACT, 1'b1);
        count_case("tester_high_outside", 50.0e6, 4095, BAND_HIGH + 1.5 * step_hz, 0.83, count_min, count_max,
                   EXACT, 1'b0);

        // The same at band 2's edges
        count_min = int'(gate_count(50.0e6, 4095, BAND2_LOW));
        count_max = int'(gate_count(50.0e6, 4095, BAND2_HIGH));
        $display("counter_tb: band 2 tester limits %0d to %0d", count_min, count_max);
        count_case("tester_band2_low_inside", 50.0e6, 4095, BAND2_LOW + 1.5 * step_hz, 0.53, count_min, count_max,
                   EXACT, 1'b1);
        count_case("tester_band2_low_outside", 50.0e6, 4095, BAND2_LOW - 1.5 * step_hz, 0.53, count_min, count_max,
                   EXACT, 1'b0);
        count_case("tester_band2_high_inside", 50.0e6, 4095, BAND2_HIGH - 1.5 * step_hz, 0.71, count_min,
                   count_max, EXACT, 1'b1);
        count_case("tester_band2_high_outside", 50.0e6, 4095, BAND2_HIGH + 1.5 * step_hz, 0.71, count_min,
                   count_max, EXACT, 1'b0);

        // Band 2's fastest clk_div, about 753 MHz (code 0 at slow_hot with
        // mismatch), at the tester window and at the whole-circuit set-up.
        // The limits are the exact count's neighbours widened by one count.
        count_min = int'($floor(gate_count(50.0e6, 4095, BAND2_TOP))) - 1;
        count_max = int'($ceil(gate_count(50.0e6, 4095, BAND2_TOP))) + 1;
        count_case("band2_top_tester", 50.0e6, 4095, BAND2_TOP, 0.19, count_min, count_max, EXACT, 1'b1);
        count_min = int'($floor(gate_count(100.0e6, 10, BAND2_TOP))) - 1;
        count_max = int'($ceil(gate_count(100.0e6, 10, BAND2_TOP))) + 1;
        count_case("band2_top_whole", 100.0e6, 10, BAND2_TOP, 0.67, count_min, count_max, EXACT, 1'b1);

        // Saturation: a tester REF_CLK of 2.56 MHz and WINDOW = 4095 take a
        // carrier in the band past 2^20 counts. A count just under the top
        // passes, and one past it must not, even with COUNT_MAX at the top.
        count_case("count_near_top", 2.56e6, 4095, carrier_for(COUNT_TOP - 1.5, 2.56e6, 4095), 0.37, 0, COUNT_TOP,
                   EXACT, 1'b1);
        count_case("count_saturated", 2.56e6, 4095, carrier_for(COUNT_TOP + 25.5, 2.56e6, 4095), 0.37, 0, COUNT_TOP,
                   SATURATED, 1'b0);

        $display("counter_tb: %0d cases, %0d failed", cases, failures);
        $finish;
    end

endmodule
