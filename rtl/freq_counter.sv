// Test-mode frequency counter of kultank.
//
// A START edge clears the result, pulses an asynchronous clear into the
// clk_div count and then opens a gate WINDOW periods of REF_CLK long. The gate
// is synchronised into clk_div, where a 2-bit prescaler and 4-bit segments with
// registered carries count every clk_div edge while it is high, and it comes
// back to REF_CLK as an acknowledge. A fixed wait after the gate closes, the
// count is taken once two successive reads agree, DONE rises and PASS is set
// from the acknowledge, the saturation flag and the COUNT_MIN/COUNT_MAX limits.

module freq_counter (
    input  logic        REF_CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic [11:0] WINDOW,
    input  logic [19:0] COUNT_MIN,
    input  logic [19:0] COUNT_MAX,
    input  logic        clk_div,
    output logic [19:0] COUNT,
    output logic        DONE,
    output logic        PASS
);

    // The count crossing into REF_CLK is constrained to this wait (a maximum
    // delay that ignores clock latency), so keep the two equal. clk_div must
    // give nine edges within it to flush the synchroniser and the carries.
    localparam int unsigned SETTLE_PERIODS = 2;
    localparam int unsigned CAPTURE_TRIES  = 3;

    typedef enum logic [2:0] {
        IDLE,
        CLEAR,
        RELEASE,
        GATE,
        SETTLE,
        CAPTURE,
        JUDGE
    } state_t;

    // REF_CLK reset synchroniser
    logic [1:0] ref_reset_sync;
    logic       ref_reset_n;

    always_ff @(posedge REF_CLK or negedge RST_N) begin
        if (!RST_N) ref_reset_sync <= 2'b00;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};
    end

    assign ref_reset_n = ref_reset_sync[1];

    // START synchroniser and edge
    logic [2:0] start_sync;
    logic       start_edge;

    always_ff @(posedge REF_CLK or negedge ref_reset_n) begin
        if (!ref_reset_n) start_sync <= 3'b000;
        else              start_sync <= {start_sync[1:0], START};
    end

    assign start_edge = start_sync[1] & ~start_sync[2];

    // Gate sequencer
    state_t      state;
    logic [11:0] timer;
    logic        count_clear;
    logic        gate;
    logic        ack_sync_1;
    logic        ack;
    logic        ack_rose;
    logic [20:0] sample;
    logic [1:0]  tries;
    logic        saturated;
    logic        unstable;
    logic [20:0] raw;
    logic        gate_div;

    always_ff @(posedge REF_CLK or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            state       <= IDLE;
            timer       <= '0;
            count_clear <= 1'b0;
            gate        <= 1'b0;
            ack_rose    <= 1'b0;
            sample      <= '0;
            tries       <= '0;
            saturated   <= 1'b0;
            unstable    <= 1'b0;
            COUNT       <= '0;
            DONE        <= 1'b0;
            PASS        <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_edge) begin
                        count_clear <= 1'b1;
                        ack_rose    <= 1'b0;
                        tries       <= '0;
                        saturated   <= 1'b0;
                        unstable    <= 1'b0;
                        COUNT       <= '0;
                        DONE        <= 1'b0;
                        PASS        <= 1'b0;
                        state       <= CLEAR;
                    end
                end

                // The clear is released one period before the gate opens,
                // while the synchronised gate is still low.
                CLEAR: begin
                    count_clear <= 1'b0;
                    state       <= RELEASE;
                end

                RELEASE: begin
                    gate  <= 1'b1;
                    timer <= WINDOW;
                    state <= GATE;
                end

                // WINDOW = 0 gives a gate of one period.
                GATE: begin
                    ack_rose <= ack_rose | ack;
                    if (timer <= 12'd1) begin
                        gate  <= 1'b0;
                        timer <= 12'(SETTLE_PERIODS - 1);
                        state <= SETTLE;
                    end else begin
                        timer <= timer - 12'd1;
                    end
                end

                SETTLE: begin
                    ack_rose <= ack_rose | ack;
                    if (timer == '0) begin
                        sample  <= raw;
                        tries   <= 2'd1;
                        state   <= CAPTURE;
                    end else begin
                        timer <= timer - 12'd1;
                    end
                end

                // Take the count once two successive reads agree.
                CAPTURE: begin
                    sample  <= raw;
                    tries   <= tries + 2'd1;
                    if (sample == raw) begin
                        COUNT     <= raw[20] ? '1 : raw[19:0];
                        saturated <= raw[20];
                        state     <= JUDGE;
                    end else if (tries == 2'(CAPTURE_TRIES)) begin
                        COUNT    <= raw[19:0];
                        unstable <= 1'b1;
                        state    <= JUDGE;
                    end
                end

                JUDGE: begin
                    PASS  <= ack_rose && !ack && !saturated && !unstable
                             && COUNT >= COUNT_MIN && COUNT <= COUNT_MAX;
                    DONE  <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Acknowledge back into REF_CLK
    always_ff @(posedge REF_CLK or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            ack_sync_1 <= 1'b0;
            ack        <= 1'b0;
        end else begin
            ack_sync_1 <= gate_div;
            ack        <= ack_sync_1;
        end
    end

    // clk_div reset synchroniser
    logic [1:0] div_reset_sync;
    logic       div_clear_n;

    always_ff @(posedge clk_div or negedge RST_N) begin
        if (!RST_N) div_reset_sync <= 2'b00;
        else        div_reset_sync <= {div_reset_sync[0], 1'b1};
    end

    // The clear reaches every clk_div flop without a clk_div edge, so a dead
    // oscillator still reads zero.
    assign div_clear_n = div_reset_sync[1] & ~count_clear;

    // Gate into clk_div
    logic gate_div_1;

    always_ff @(posedge clk_div or negedge div_clear_n) begin
        if (!div_clear_n) begin
            gate_div_1 <= 1'b0;
            gate_div   <= 1'b0;
        end else begin
            gate_div_1 <= gate;
            gate_div   <= gate_div_1;
        end
    end

    // Prescaler and segments
    // Each carry is registered, so a segment steps one clk_div edge after the
    // one below it wraps, and the last carries settle a few edges after the
    // gate closes. A carry pulses at most every fourth edge, so the terms for
    // "lower bits all ones" are registered as well, which leaves two gates
    // between flops.
    logic [1:0]      prescale;
    logic [4:1][3:0] segment;
    logic [1:0]      segment_5;
    logic [5:0]      carry;
    logic            overflow;

    always_ff @(posedge clk_div or negedge div_clear_n) begin
        if (!div_clear_n) begin
            prescale  <= '0;
            carry[0]  <= 1'b0;
            segment_5 <= '0;
            carry[5]  <= 1'b0;
            overflow  <= 1'b0;
        end else begin
            prescale  <= prescale + {1'b0, gate_div};
            carry[0]  <= gate_div & (&prescale);
            segment_5 <= segment_5 + {1'b0, carry[4]};
            carry[5]  <= carry[4] & (&segment_5);
            overflow  <= overflow | carry[5];
        end
    end

    for (genvar k = 1; k <= 4; k++) begin : stage
        logic [3:2] low_ones;
        logic       all_ones;

        always_ff @(posedge clk_div or negedge div_clear_n) begin
            if (!div_clear_n) begin
                segment[k] <= '0;
                low_ones   <= '0;
                all_ones   <= 1'b0;
                carry[k]   <= 1'b0;
            end else begin
                segment[k][0] <= segment[k][0] ^ carry[k-1];
                segment[k][1] <= segment[k][1] ^ (carry[k-1] & segment[k][0]);
                segment[k][2] <= segment[k][2] ^ (carry[k-1] & low_ones[2]);
                segment[k][3] <= segment[k][3] ^ (carry[k-1] & low_ones[3]);
                low_ones[2]   <= &segment[k][1:0];
                low_ones[3]   <= &segment[k][2:0];
                all_ones      <= &segment[k];
                carry[k]      <= carry[k-1] & all_ones;
            end
        end
    end

    assign raw = {overflow, segment_5, segment[4], segment[3], segment[2], segment[1], prescale};

endmodule
