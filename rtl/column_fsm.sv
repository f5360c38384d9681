`timescale 1ns / 1ps

// The first strobe after the column is armed latches the dual-rail address,
// and any pair clash that rises while armed sets the collision flag. The
// strobe is synchronised on both clock edges, so the window closes 10 half
// cycles after the first edge that caught it, and that edge's polarity also
// starts and ends the one-cycle nrech pulse. After a flagged event arm waits
// until clear_sync sees no pair with both rails active. A column that stays
// busy without a strobe is cleared by further recharge pulses, and pd sends
// every state to SLEEP at once.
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
    logic       falling_close;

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
    // The flop is held clear while disarmed and sampled once as nrech falls,
    // so a second avalanche counts right up to that edge. The clash is not
    // gated by arm: a pair already active when arm rises gives no edge, which
    // covers a photon that lands after the window of an unflagged event and
    // still holds its rails as the pulse ends.
    logic clash;
    logic collision_flag;

    assign clash = |(a & ab);

    always_ff @(posedge clash or negedge arm)
        if (!arm) collision_flag <= 1'b0;
        else      collision_flag <= 1'b1;

    // Synchronisers
    // The strobe flag synchroniser is cleared while disarmed, so a flag from
    // the last event cannot reach RELEASE.
    logic       lines_idle;
    logic [1:0] strobe_sync;
    logic [1:0] strobe_sync_falling;
    logic [1:0] out_sync;
    logic [1:0] idle_sync;
    logic [1:0] clear_sync;
    logic       rising_seen;
    logic       strobe_seen;
    logic       out_seen;
    logic       idle_seen;
    logic       clear_seen;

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

    always_ff @(negedge clk or negedge run_n)
        if (!run_n) strobe_sync_falling <= 2'b00;
        else        strobe_sync_falling <= arm ? {strobe_sync_falling[0], strobe_flag} : 2'b00;

    assign rising_seen = strobe_sync[1];
    assign strobe_seen = rising_seen | strobe_sync_falling[1];
    assign out_seen    = out_sync[1];
    assign idle_seen   = idle_sync[1];
    assign clear_seen  = clear_sync[1];

    // Pair clear on wake-up and after a flagged event
    // clear_sync is held at zero through RECHARGE and the edge that enters it.
    // A clash just before the window closes would otherwise leave a stale
    // "clear" in the chain and arm the column on a pair that is still active.
    // While it waits, the machine stays in RELEASE and ignores strobes.
    logic flagged;
    logic wait_clear;
    logic disarm_rising;
    logic late_publish;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n)
            clear_sync <= 2'b00;
        else if (state == RECHARGE || next == RECHARGE)
            clear_sync <= 2'b00;
        else
            clear_sync <= {clear_sync[0], ~|(a & ab)};

    // At a rising edge pulse_falling always equals late_publish, so the
    // rising logic reads that in place of arm and no half-cycle path from
    // pulse_falling enters it.
    assign wait_clear = flagged && !clear_seen && (disarm_rising || late_publish);

    // Next state
    // SETTLE arms nothing while the power-down clamps make every pair read as
    // a collision, and moves to IDLE once clear_sync has seen no pair active.
    // It does not wait for all nine lines: a pixel that fired after the
    // wake-up pulse holds its lines, and IDLE retires it after four cycles of
    // out, as any pixel that fired without a strobe. Arming comes with the
    // move to IDLE, so SETTLE itself never sees a strobe.
    always_comb begin
        next = state;
        case (state)
            SLEEP:
                next = SETTLE;
            SETTLE:
                if (clear_seen)            next = IDLE;
                else if (count == 4'd15)   next = RECHARGE;
            IDLE:
                if (strobe_seen)           next = COLLECT;
                else if (out_seen && count == 4'd3)
                                           next = RECHARGE;
            COLLECT:
                if (count == 4'd2)         next = RECHARGE;
            RECHARGE:
                if (count == 4'd0)         next = RELEASE;
            RELEASE:
                if (strobe_seen)           next = COLLECT;
                else if (idle_seen && !wait_clear)
                                           next = IDLE;
                else if (count == 4'd3)    next = RECHARGE;
            default:
                next = SLEEP;
        endcase
    end

    // Closing edge
    // A strobe seen by the falling chain alone was caught half a cycle before
    // the rising chain would have it. Its window and pulse then run on the
    // falling edge, half a cycle behind the state register, which is why
    // COLLECT counts to 2 from either entry.
    logic falling_close_next;

    always_comb
        if (next == COLLECT && state != COLLECT)
            falling_close_next = !rising_seen;
        else if (next == COLLECT || (next == RECHARGE && (state == COLLECT || state == RECHARGE)))
            falling_close_next = falling_close;
        else
            falling_close_next = 1'b0;

    // State, counter and outputs
    // ready is high while the column waits armed in IDLE. SETTLE opens with a
    // recharge pulse of two cycles, so a pixel that fired while asleep is
    // re-armed by MR instead of by its slow quench device.
    logic       publish;
    logic       wake_pulse;
    logic       armed_next;
    logic [3:0] result_addr;
    logic       result_flag;
    logic       pulse_rising;
    logic       last_flag;
    logic       pulse_falling;
    logic [3:0] addr_falling;
    logic       collision_falling;

    assign publish      = (state == COLLECT) && (next == RECHARGE);
    assign late_publish = (state == RECHARGE) && falling_close;
    assign wake_pulse   = (next == SETTLE) && (state == SLEEP || count == 4'd0);
    assign armed_next   = (next == IDLE) || (next == COLLECT) || (next == RELEASE);

    // A pair with neither rail latched is flagged as well, since such an
    // address came from a strobe ahead of its lines.
    assign result_addr = latch_a;
    assign result_flag = collision_flag | (|(latch_a ~^ latch_ab));

    // The flag of the last event, read by the arming rule. A window that
    // closed on the falling edge has it in the falling flop until the rising
    // edge after. last_flag is set on reset and wake-up because the
    // power-down clamps drive every pair, so a SETTLE that times out arms
    // only once the clamps have let go. SETTLE's move to IDLE clears it, as
    // the clamps have then let go, so a retry that follows arms at once.
    assign flagged = falling_close ? collision_falling : last_flag;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            state         <= SLEEP;
            count         <= 4'd0;
            falling_close <= 1'b0;
            pulse_rising  <= 1'b0;
            disarm_rising <= 1'b1;
            event_o       <= 1'b0;
            addr          <= 4'b0000;
            collision     <= 1'b0;
            last_flag     <= 1'b1;
            ready         <= 1'b0;
        end else begin
            state         <= next;
            falling_close <= falling_close_next;

            if (next != state || (state == IDLE && !out_seen))
                count <= 4'd0;
            else
                count <= count + 4'd1;

            pulse_rising  <= ((next == RECHARGE) && !falling_close_next) || wake_pulse;
            disarm_rising <= (!armed_next && !falling_close_next) || (armed_next && wait_clear);

            event_o <= (publish && !falling_close) || late_publish;
            if (publish && !falling_close) begin
                addr      <= result_addr;
                collision <= result_flag;
                last_flag <= result_flag;
            end else if (late_publish) begin
                addr      <= addr_falling;
                collision <= collision_falling;
                last_flag <= collision_falling;
            end else if (state == SETTLE && next == IDLE) begin
                last_flag <= 1'b0;
            end

            ready <= (next == IDLE);
        end

    // Falling-edge close
    // A window that closes on the falling edge captures its result there, as
    // nrech falls, and the rising flops publish it half a cycle later. The
    // pulse flop follows the state register half a cycle late while
    // falling_close is set, which only a publishing RECHARGE of one cycle can
    // be, so it serves as pulse and disarm.
    always_ff @(negedge clk or negedge run_n)
        if (!run_n) begin
            pulse_falling     <= 1'b0;
            addr_falling      <= 4'b0000;
            collision_falling <= 1'b0;
        end else begin
            pulse_falling <= late_publish;

            if (late_publish) begin
                addr_falling      <= result_addr;
                collision_falling <= result_flag;
            end
        end

    // nrech and arm
    // Each joins one rising and one falling flop in a NOR. The two flops never
    // change on the same edge, so the gate sees one input move at a time and
    // cannot glitch, which the pixels and the clears on arm rely on.
    assign nrech = !(pulse_rising | pulse_falling);
    assign arm   = !(disarm_rising | pulse_falling);

endmodule
