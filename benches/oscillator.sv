// VCO and divider as the counter sees them: clk_div at the carrier / 8
`timescale 1ps / 1fs

module oscillator (
    output logic clk_div
);

    real  origin;
    real  half_period;
    bit   running = 1'b0;
    event retune;

    // Every edge is placed from the origin rather than from the last edge, so
    // rounding to the 1 fs step never accumulates into a frequency error.
    task automatic toggle;
        longint edges = 0;
        real    next;
        forever begin
            next = origin + edges * half_period;
            #(next - $realtime);
            clk_div = (edges % 2 == 0);
            edges++;
        end
    endtask

    // First rising edge a fraction phase of a clk_div period from now
    task automatic start(input real carrier_hz, input real phase);
        half_period = 4.0e12 / carrier_hz;
        origin      = $realtime + phase * 2.0 * half_period;
        clk_div     = 1'b0;
        running     = 1'b1;
        -> retune;
    endtask

    // Dead oscillator: clk_div holds its level
    task automatic stop(input logic level);
        running = 1'b0;
        clk_div = level;
        -> retune;
    endtask

    initial begin
        clk_div = 1'b0;
        forever begin
            wait (running);
            fork
                toggle();
                @(retune);
            join_any
            disable fork;
        end
    end

endmodule
