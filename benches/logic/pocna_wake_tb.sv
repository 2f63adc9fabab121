// -----------------------------------------------------------------------------
// pocna_wake_tb.sv: self-checking testbench of the wake-up sequencer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module pocna_wake_tb;

    localparam realtime PERIOD = 10_000.0;
    localparam realtime HALF   = PERIOD / 2;
    localparam realtime SAMPLE = 0.001;
    localparam int      SHOWN  = 20;

    logic       clk    = 1'b0;
    logic       pd     = 1'b1;
    logic [5:0] settle = 6'd8;
    logic       en, fs, ready;

    pocna_wake dut (
        .clk    (clk),
        .pd     (pd),
        .settle (settle),
        .en     (en),
        .fs     (fs),
        .ready  (ready)
    );

    // =========================================================================
    // Reference model
    // =========================================================================
    // The model counts the rising edges that found pd low. An edge in the same
    // time step as the release may or may not be taken by the synchroniser's
    // first flop, so the model then keeps both counts and accepts the output of
    // either, as long as one of them holds for the whole wake-up.
    int      taken      = 0;
    bit      coincident = 1'b0;
    bit      early_ok   = 1'b1;
    bit      late_ok    = 1'b1;
    realtime released_at = -1.0;

    always @(pd) begin
        if (pd !== 1'b0) begin
            taken      = 0;
            coincident = 1'b0;
        end else begin
            released_at = $realtime;
            early_ok    = 1'b1;
            late_ok     = 1'b1;
        end
    end

    // The zero delay lets the pd process of the same time step run first.
    always @(posedge clk) begin
        #0;
        if (pd === 1'b0) begin
            if ($realtime == released_at) begin
                coincident = 1'b1;
            end else if (taken < 1000) begin
                taken = taken + 1;
            end
        end
    end

    function automatic logic [2:0] expected(input int edges);
        logic awake, open, done;
        if (pd !== 1'b0) begin
            return 3'b010;
        end
        awake = edges >= 2;
        open  = edges >= 2 + int'(settle);
        done  = edges >= 3 + int'(settle);
        return {awake, ~open, done};
    endfunction

    // =========================================================================
    // Checks
    // =========================================================================
    int    checks        = 0;
    int    failures      = 0;
    int    case_checks   = 0;
    int    case_failures = 0;
    int    cases         = 0;
    string case_name     = "start";

    task automatic check(input string where);
        logic [2:0] late, early, seen;
        bit         late_match, early_match, failed;

        late  = expected(taken);
        early = coincident ? expected(taken + 1) : late;
        seen  = {en, fs, ready};

        late_match  = seen === late;
        early_match = seen === early;

        // Once neither count holds for the wake-up, only a check that matches
        // neither is counted again.
        if (late_ok || early_ok) begin
            failed = !((late_ok && late_match) || (early_ok && early_match));
        end else begin
            failed = !(late_match || early_match);
        end

        checks      = checks + 1;
        case_checks = case_checks + 1;
        if (failed) begin
            failures      = failures + 1;
            case_failures = case_failures + 1;
            if (failures <= SHOWN && coincident) begin
                $display("mismatch at %t, %s, %s, settle %0d, edges %0d: en fs ready = %b, expected %b or %b",
                         $realtime, case_name, where, settle, taken, seen, late, early);
            end else if (failures <= SHOWN) begin
                $display("mismatch at %t, %s, %s, settle %0d, edges %0d: en fs ready = %b, expected %b",
                         $realtime, case_name, where, settle, taken, seen, late);
            end
        end
        late_ok  = late_ok && late_match;
        early_ok = early_ok && early_match;
    endtask

    always @(posedge clk) begin
        #(SAMPLE);
        check("after clock rise");
    end

    always @(negedge clk) begin
        #(SAMPLE);
        check("after clock fall");
    end

    always @(pd) begin
        #(SAMPLE);
        check("after pd change");
    end

    // =========================================================================
    // Stimulus
    // =========================================================================
    // The clocking tasks start and end at a rising edge, with clk high.
    task automatic cycles(input int count);
        repeat (count) begin
            #(HALF) clk = 1'b0;
            #(HALF) clk = 1'b1;
        end
    endtask

    task automatic release_between_edges(input realtime after_fall);
        #(HALF) clk = 1'b0;
        #(after_fall) pd = 1'b0;
        #(HALF - after_fall) clk = 1'b1;
    endtask

    task automatic release_on_edge;
        #(HALF) clk = 1'b0;
        #(HALF);
        pd  = 1'b0;
        clk = 1'b1;
    endtask

    task automatic release_after_rise(input realtime delay);
        #(delay) pd = 1'b0;
        #(HALF - delay) clk = 1'b0;
        #(HALF) clk = 1'b1;
    endtask

    task automatic pulse_pd(input realtime delay, input realtime width, input int count);
        fork
            cycles(count);
            begin
                #(delay) pd = 1'b1;
                #(width) pd = 1'b0;
            end
        join
    endtask

    task automatic sample_idle(input realtime span, input realtime step);
        realtime waited;
        waited = 0.0;
        while (waited < span) begin
            #(step);
            waited = waited + step;
            check("clock stopped");
        end
    endtask

    task automatic begin_case(input string name, input int hold);
        case_name     = name;
        case_checks   = 0;
        case_failures = 0;
        pd            = 1'b1;
        settle        = hold[5:0];
        cycles(3);
    endtask

    task automatic end_case;
        cases = cases + 1;
        if (case_checks == 0) begin
            failures = failures + 1;
            $display("case %s made no check", case_name);
        end
        $display("case %-28s checks %5d  failures %0d", case_name, case_checks, case_failures);
    endtask

    // one release and the whole count, on a clock edge or between edges
    task automatic wake(input int hold, input bit on_edge);
        settle = hold[5:0];
        if (on_edge) begin
            release_on_edge;
        end else begin
            release_between_edges(HALF / 2);
        end
        cycles(hold + 6);
    endtask

    // =========================================================================
    // Cases
    // =========================================================================
    initial begin
        $timeformat(-9, 3, " ns", 0);

        // pd high from time zero, registers unknown, no clock yet
        case_name = "power_up";
        sample_idle(20_000.0, 500.0);
        clk = 1'b1;
        end_case;

        // release timing
        begin_case("release_between_edges", 8);
        wake(8, 1'b0);
        end_case;

        begin_case("release_on_edge", 8);
        wake(8, 1'b1);
        end_case;

        begin_case("release_after_rise", 8);
        release_after_rise(1.0);
        cycles(13);
        end_case;

        begin_case("release_before_rise", 8);
        release_between_edges(HALF - 1.0);
        cycles(13);
        end_case;

        // fast-settle hold
        begin_case("settle_0", 0);
        wake(0, 1'b0);
        end_case;

        begin_case("settle_1", 1);
        wake(1, 1'b0);
        end_case;

        begin_case("settle_2", 2);
        wake(2, 1'b0);
        end_case;

        begin_case("settle_63", 63);
        wake(63, 1'b0);
        end_case;

        begin_case("settle_0_on_edge", 0);
        wake(0, 1'b1);
        end_case;

        begin_case("settle_1_on_edge", 1);
        wake(1, 1'b1);
        end_case;

        // pd raised again
        begin_case("pd_while_synchronising", 8);
        release_between_edges(HALF / 2);
        cycles(1);
        pd = 1'b1;
        cycles(2);
        wake(8, 1'b0);
        end_case;

        begin_case("pd_while_counting", 8);
        release_between_edges(HALF / 2);
        cycles(6);
        pd = 1'b1;
        cycles(3);
        wake(8, 1'b0);
        end_case;

        begin_case("pd_on_fs_edge", 8);
        release_between_edges(HALF / 2);
        cycles(9);
        pd = 1'b1;
        cycles(2);
        wake(8, 1'b0);
        end_case;

        begin_case("pd_after_ready", 8);
        wake(8, 1'b0);
        pd = 1'b1;
        cycles(4);
        wake(8, 1'b0);
        end_case;

        // pd glitches shorter than a clock period
        begin_case("glitch_while_synchronising", 4);
        release_between_edges(HALF / 2);
        pulse_pd(2_000.0, 1_000.0, 1);
        cycles(10);
        end_case;

        begin_case("glitch_while_counting", 8);
        release_between_edges(HALF / 2);
        cycles(5);
        pulse_pd(3_000.0, 2_000.0, 1);
        cycles(14);
        end_case;

        begin_case("glitch_across_edge", 8);
        release_between_edges(HALF / 2);
        cycles(5);
        pulse_pd(7_000.0, 6_000.0, 2);
        cycles(14);
        end_case;

        begin_case("glitch_while_running", 8);
        wake(8, 1'b0);
        pulse_pd(1_000.0, 1.0, 1);
        cycles(14);
        pulse_pd(HALF, 4_000.0, 1);
        cycles(14);
        end_case;

        // stopped clock
        begin_case("clock_stopped_low", 8);
        wake(8, 1'b0);
        #(HALF) clk = 1'b0;
        sample_idle(20_000.0, 500.0);
        pd = 1'b1;
        sample_idle(50_000.0, 500.0);
        pd = 1'b0;
        sample_idle(30_000.0, 500.0);
        #(HALF) clk = 1'b1;
        cycles(14);
        end_case;

        begin_case("clock_stopped_high", 2);
        wake(2, 1'b0);
        sample_idle(20_000.0, 500.0);
        pd = 1'b1;
        sample_idle(50_000.0, 500.0);
        pd = 1'b0;
        sample_idle(30_000.0, 500.0);
        #(HALF) clk = 1'b0;
        #(HALF) clk = 1'b1;
        cycles(10);
        end_case;

        begin_case("clock_stopped_counting", 8);
        release_between_edges(HALF / 2);
        cycles(5);
        #(HALF) clk = 1'b0;
        sample_idle(20_000.0, 500.0);
        pd = 1'b1;
        sample_idle(20_000.0, 500.0);
        #(HALF) clk = 1'b1;
        cycles(3);
        wake(8, 1'b0);
        end_case;

        // back-to-back releases, settle changed while pd is high
        begin_case("back_to_back", 8);
        wake(8, 1'b0);
        pd = 1'b1;
        settle = 6'd3;
        cycles(1);
        wake(3, 1'b1);
        pd = 1'b1;
        settle = 6'd0;
        #(HALF) clk = 1'b0;
        #(HALF / 2) pd = 1'b0;
        #(HALF / 2) clk = 1'b1;
        cycles(6);
        pd = 1'b1;
        cycles(1);
        wake(63, 1'b0);
        pd = 1'b1;
        #(1.0) pd = 1'b0;
        cycles(12);
        end_case;

        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        if (checks == 0) begin
            $fatal(1, "the testbench made no check");
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
