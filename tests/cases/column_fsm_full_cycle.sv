// Test input for the model's tests: column_fsm as it was before the half-cycle window,
// with a collision window of whole cycles, a two-cycle recharge pulse and arming on entry.
`timescale 1ns / 1ps

// The first strobe after the column is armed latches the dual-rail address,
// and a collision flag is set whenever both rails of a pair are active until
// nrech falls. Each address is published once with an event pulse, after
// which nrech goes low for two cycles. A column that stays busy without a
// strobe is cleared by further recharge pulses, waking starts with one, and
// pd sends every state to SLEEP at once.
module column_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       strobe,
    input  logic       out,
    input  logic [3:0] a,
    input  logic [3:0] ab,
    output logic       nrech,
    output logic [3:0] addr,
    output logic       event_o,
    output logic       collision,
    output logic       ready
);

    typedef enum logic [2:0] {
        SLEEP,
        SETTLE,
        IDLE,
        COLLECT,
        RECHARGE,
        RELEASE
    } state_t;

    state_t     state;
    state_t     next;
    logic [3:0] count;
    logic       arm;

    // Reset and power-down
    // pd and rst_n clear the machine at once and are released on the clock,
    // so pd sends every state to SLEEP without waiting for an edge.
    logic       sleep_n;
    logic [1:0] run_sync;
    logic       run_n;

    assign sleep_n = rst_n & ~pd;

    always_ff @(posedge clk or negedge sleep_n)
        if (!sleep_n) run_sync <= 2'b00;
        else          run_sync <= {run_sync[0], 1'b1};

    assign run_n = run_sync[1];

    // Address latch and strobe flag
    logic [3:0] latch_a;
    logic [3:0] latch_ab;
    logic       strobe_flag;

    always_ff @(posedge strobe or negedge rst_n)
        if (!rst_n) begin
            latch_a  <= 4'b0000;
            latch_ab <= 4'b0000;
        end else if (arm && !strobe_flag) begin
            latch_a  <= a;
            latch_ab <= ab;
        end

    always_ff @(posedge strobe or negedge arm)
        if (!arm) strobe_flag <= 1'b0;
        else      strobe_flag <= 1'b1;

    // Collision flag
    // The flop is clocked by the clash itself and sampled once as nrech falls,
    // so a second avalanche counts right up to that edge.
    logic clash;
    logic collision_flag;

    assign clash = arm & |(a & ab);

    always_ff @(posedge clash or negedge arm)
        if (!arm) collision_flag <= 1'b0;
        else      collision_flag <= 1'b1;

    // Synchronisers
    // The strobe flag synchroniser is cleared while disarmed, so a flag from
    // the last event cannot reach RELEASE.
    logic       lines_idle;
    logic [1:0] strobe_sync;
    logic [1:0] out_sync;
    logic [1:0] idle_sync;
    logic       strobe_seen;
    logic       out_seen;
    logic       idle_seen;

    assign lines_idle = ~(out | (|a) | (|ab));

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            strobe_sync <= 2'b00;
            out_sync    <= 2'b00;
            idle_sync   <= 2'b00;
        end else begin
            strobe_sync <= arm ? {strobe_sync[0], strobe_flag} : 2'b00;
            out_sync    <= {out_sync[0], out};
            idle_sync   <= {idle_sync[0], lines_idle};
        end

    assign strobe_seen = strobe_sync[1];
    assign out_seen    = out_sync[1];
    assign idle_seen   = idle_sync[1];

    // Next state
    // SETTLE arms nothing until the lines have been seen idle, because the
    // power-down clamps make every pair read as a collision. Arming comes with
    // the move to IDLE, so SETTLE itself never sees a strobe.
    always_comb begin
        next = state;
        case (state)
            SLEEP:
                next = SETTLE;
            SETTLE:
                if (idle_seen)             next = IDLE;
                else if (count == 4'd15)   next = RECHARGE;
            IDLE:
                if (strobe_seen)           next = COLLECT;
                else if (out_seen && count == 4'd3)
                                           next = RECHARGE;
            COLLECT:
                if (count == 4'd3)         next = RECHARGE;
            RECHARGE:
                if (count == 4'd1)         next = RELEASE;
            RELEASE:
                if (strobe_seen)           next = COLLECT;
                else if (idle_seen)        next = IDLE;
                else if (count == 4'd3)    next = RECHARGE;
            default:
                next = SLEEP;
        endcase
    end

    // State, counter and outputs
    // ready is high while the column waits armed in IDLE. SETTLE opens with a
    // recharge pulse of two cycles, so a pixel that fired while asleep is
    // re-armed by MR instead of by its slow quench device.
    logic publish;
    logic wake_pulse;

    assign publish    = (state == COLLECT) && (next == RECHARGE);
    assign wake_pulse = (next == SETTLE) && (state == SLEEP || count == 4'd0);

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            state     <= SLEEP;
            count     <= 4'd0;
            arm       <= 1'b0;
            nrech     <= 1'b1;
            event_o   <= 1'b0;
            addr      <= 4'b0000;
            collision <= 1'b0;
            ready     <= 1'b0;
        end else begin
            state <= next;

            if (next != state || (state == IDLE && !out_seen))
                count <= 4'd0;
            else
                count <= count + 4'd1;

            arm     <= (next == IDLE) || (next == COLLECT) || (next == RELEASE);
            nrech   <= !(next == RECHARGE || wake_pulse);
            event_o <= publish;

            // A pair with neither rail latched is flagged as well, since
            // such an address came from a strobe ahead of its lines.
            if (publish) begin
                addr      <= latch_a;
                collision <= collision_flag | (|(latch_a ~^ latch_ab));
            end

            ready <= (next == IDLE);
        end

endmodule
