// -----------------------------------------------------------------------------
// pocna_wake_reset_tb.sv: unknown outputs of the sequencer after reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module pocna_wake_reset_tb;

    localparam realtime PERIOD = 10_000.0;
    localparam realtime HALF   = PERIOD / 2;
    localparam realtime STEP   = 250.0;
    localparam realtime SAMPLE = 0.001;
    localparam int      UNITS  = 4;

    // =========================================================================
    // Units under test
    // =========================================================================
    // Every register starts at X. Unit 0 is asserted before any clock, unit 1
    // after a few clocks with pd low, and unit 2 while the clock is stopped
    // high. Unit 3 has pd high from time zero, which gives the registers'
    // reset no edge in simulation, so only the output gating defines its
    // outputs until the first clock. It is released after a few clocks,
    // because a release before any clock would leave its registers unknown
    // in simulation, where silicon's level-sensitive reset has cleared them.
    logic [UNITS-1:0] clk    = '0;
    logic [UNITS-1:0] pd     = 4'b1xxx;
    logic [UNITS-1:0] en, fs, ready;
    logic [5:0]       settle [UNITS] = '{6'd0, 6'd1, 6'd8, 6'd2};
    bit   [UNITS-1:0] armed  = 4'b1000;

    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        pocna_wake dut (
            .clk    (clk[unit]),
            .pd     (pd[unit]),
            .settle (settle[unit]),
            .en     (en[unit]),
            .fs     (fs[unit]),
            .ready  (ready[unit])
        );
    end

    // =========================================================================
    // Sampling
    // =========================================================================
    int samples         = 0;
    int unknown_outputs = 0;
    int unit_unknowns [UNITS] = '{0, 0, 0, 0};

    task automatic sample(input int unit, input string where);
        logic [2:0] seen;
        if (!armed[unit]) begin
            return;
        end
        seen    = {en[unit], fs[unit], ready[unit]};
        samples = samples + 1;
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            if (seen[bit_index] !== 1'b0 && seen[bit_index] !== 1'b1) begin
                unknown_outputs     = unknown_outputs + 1;
                unit_unknowns[unit] = unit_unknowns[unit] + 1;
                if (unknown_outputs <= 20) begin
                    $display("unknown at %t, unit %0d, %s: en fs ready = %b",
                             $realtime, unit, where, seen);
                end
            end
        end
    endtask

    // The periodic samples sit 2 ps off the stimulus grid, so that none shares
    // a time step with a pd or clock change that the outputs have yet to follow.
    initial #(2 * SAMPLE) forever begin
        #(STEP);
        for (int unit = 0; unit < UNITS; unit++) begin
            sample(unit, "periodic");
        end
    end

    for (genvar unit = 0; unit < UNITS; unit++) begin : watch
        always @(clk[unit]) begin
            #(SAMPLE);
            sample(unit, "after a clock edge");
        end

        always @(pd[unit]) begin
            #(SAMPLE);
            sample(unit, "after a pd change");
        end
    end

    // =========================================================================
    // Stimulus
    // =========================================================================
    task automatic cycles(input int unit, input int count);
        repeat (count) begin
            #(HALF) clk[unit] = 1'b1;
            #(HALF) clk[unit] = 1'b0;
        end
    endtask

    task automatic assert_pd(input int unit);
        pd[unit]    = 1'b1;
        armed[unit] = 1'b1;
    endtask

    // released before any clock, then back to power-down while running
    initial begin
        #(1.0) assert_pd(0);
        #(50_000.0) pd[0] = 1'b0;
        #(30_000.0);
        cycles(0, 4);
        assert_pd(0);
        cycles(0, 3);
        pd[0] = 1'b0;
        cycles(0, 6);
        #(HALF / 2) pd[0] = 1'b1;
        #(40_000.0) pd[0] = 1'b0;
        cycles(0, 4);
    end

    // clocked with pd low and unknown registers, then asserted between edges
    initial begin
        pd[1] = 1'b0;
        cycles(1, 3);
        #(HALF / 3) assert_pd(1);
        cycles(1, 3);
        pd[1] = 1'b0;
        cycles(1, 8);
        #(HALF) pd[1] = 1'b1;
        cycles(1, 2);
    end

    // clock stopped high, asserted with no edge to follow
    initial begin
        pd[2] = 1'b0;
        cycles(2, 2);
        #(HALF) clk[2] = 1'b1;
        #(2_000.0) assert_pd(2);
        #(60_000.0) clk[2] = 1'b0;
        cycles(2, 3);
        pd[2] = 1'b0;
        cycles(2, 14);
        #(HALF) pd[2] = 1'b1;
    end

    // pd high from time zero, a few clocks, then released
    initial begin
        #(40_000.0);
        cycles(3, 3);
        pd[3] = 1'b0;
        cycles(3, 8);
        #(HALF / 2) pd[3] = 1'b1;
        #(30_000.0) pd[3] = 1'b0;
        cycles(3, 8);
    end

    initial begin
        $timeformat(-9, 3, " ns", 0);
        #(320_000.0);
        for (int unit = 0; unit < UNITS; unit++) begin
            $display("unit %0d: unknown outputs %0d", unit, unit_unknowns[unit]);
        end
        $display("samples = %0d", samples);
        if (samples == 0) begin
            $fatal(1, "the reset test took no sample");
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
