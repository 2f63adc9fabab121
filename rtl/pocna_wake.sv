// -----------------------------------------------------------------------------
// pocna_wake.sv: wake-up sequencer of the Pocna channel
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module pocna_wake (
    input  logic       clk,
    input  logic       pd,
    input  logic [5:0] settle,
    output logic       en,
    output logic       fs,
    output logic       ready
);

    logic [1:0] sync;
    logic [5:0] count;
    logic       fs_open;

    // pd is the asynchronous reset of every register, so power-down takes
    // effect without a clock and the release is synchronised.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            sync <= 2'b00;
        end else begin
            sync <= {sync[0], 1'b1};
        end
    end

    logic run;
    assign run = sync[1];

    // fast-settle hold
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            count   <= 6'd0;
            fs_open <= 1'b0;
        end else if (run) begin
            if (count != 6'h3f) begin
                count <= count + 6'd1;
            end
            if ({1'b0, count} + 7'd1 >= {1'b0, settle}) begin
                fs_open <= 1'b1;
            end
        end
    end

    // With settle = 0 fast-settle opens on the edge that raises en, which
    // fs_open can only reach one clock later. This term runs straight from
    // settle to fs, so settle must be held from release to ready to keep fs
    // free of glitches.
    logic hold_done;
    assign hold_done = fs_open | (run & (settle == 6'd0));

    // ready one clock after fast-settle opens
    logic ready_q;
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            ready_q <= 1'b0;
        end else begin
            ready_q <= hold_done;
        end
    end

    // Gate the outputs with pd as well, so they are defined while pd is high
    // even before the first clock, whatever state the registers powered up in.
    assign en    = run & ~pd;
    assign fs    = ~hold_done | pd;
    assign ready = ready_q & ~pd;

endmodule
