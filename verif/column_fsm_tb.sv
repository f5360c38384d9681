`timescale 1ns / 1ps

// Self-checking bench of column_fsm against a reference model of its sequences
module column_fsm_tb;

    localparam real PERIOD       = 4.0;
    localparam real HALF         = PERIOD / 2;
    localparam real FIRST_EDGE   = 2.0;   // first rising edge
    localparam real CHECK_DELAY  = 0.5;   // edge to output check
    localparam real STROBE_DELAY = 1.3;   // delay line, out to strobe
    localparam real LINE_RELEASE = 3.0;   // nrech falling to the lines idle
    localparam real BIAS_START   = 48.0;  // pd falling to the lines idle
    localparam int  LAST         = 12287; // last clock edge the bench can check

    // Reference model timing in half cycles, counted on both clock edges
    // Even edges rise. The window closes WINDOW_HALVES after the first edge of
    // either polarity that catches the strobe, and the pulse that follows ends
    // on the same polarity. The event is published on the first rising edge
    // at or after the close, and everything else happens on rising edges.
    localparam int SYNC_HALVES     = 4;   // two-flop synchronisers
    localparam int WINDOW_HALVES   = 10;
    localparam int RECHARGE_HALVES = 2;
    localparam int WAKE_HALVES     = 4;
    localparam int RELEASE_HALVES  = 8;
    localparam int OUT_HALVES      = 8;   // out high in IDLE without a flag
    localparam int SETTLE_HALVES   = 32;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b1;
    logic       strobe;
    logic       out;
    logic [3:0] a;
    logic [3:0] ab;
    logic       nrech;
    logic [3:0] addr;
    logic       event_o;
    logic       collision;
    logic       ready;

    column_fsm dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .pd        (pd),
        .strobe    (strobe),
        .out       (out),
        .a         (a),
        .ab        (ab),
        .nrech     (nrech),
        .addr      (addr),
        .event_o   (event_o),
        .collision (collision),
        .ready     (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Column model
    // A fired pixel pulls its lines until the first nrech fall after its
    // avalanche, and they are idle LINE_RELEASE later. The power-down clamps
    // hold every line low, so every receiver output reads high.
    logic [15:0] fired = 16'h0000;
    logic        clamp = 1'b1;
    logic        strobe_line = 1'b1;

    always_comb begin
        out = clamp | (|fired);
        for (int j = 0; j < 4; j++) begin
            a[j]  = clamp;
            ab[j] = clamp;
            for (int pixel = 0; pixel < 16; pixel++)
                if (fired[pixel]) begin
                    if ((pixel >> j) & 1) a[j]  = 1'b1;
                    else                  ab[j] = 1'b1;
                end
        end
    end

    // The delay line holds strobe high in power-down
    always @(out) strobe_line <= #(STROBE_DELAY) out;
    assign strobe = pd | strobe_line;

    real line_release = LINE_RELEASE;

    task automatic fire(input int pixel, input real time_ns);
        real release_delay;
        wait_until(time_ns);
        fired[pixel] = 1'b1;
        @(negedge nrech or posedge pd);
        release_delay = line_release;
        if (!pd) #(release_delay);
        fired[pixel] = 1'b0;
    endtask

    // Clock edges, rising and falling
    function automatic real edge_time(input int edge_index);
        return FIRST_EDGE + HALF * edge_index;
    endfunction

    function automatic int edge_after(input real time_ns);
        return $rtoi($floor((time_ns - FIRST_EDGE) / HALF)) + 1;
    endfunction

    function automatic int rising_after(input real time_ns);
        int edge_index;
        edge_index = edge_after(time_ns);
        return edge_index + (edge_index & 1);
    endfunction


    function automatic int max2(input int x, input int y);
        return x > y ? x : y;
    endfunction

    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime) #(time_ns - $realtime);
    endtask

    task automatic wait_edge(input int edge_index);
        wait_until(edge_time(edge_index) + 1.0);
    endtask

    // Expected outputs, one entry per clock edge
    // Levels are written from an edge to the end, so later calls win and the
    // calls must come in time order. An entry written after it was checked is
    // a bench fault and counts as a failure.
    logic       expect_nrech [0:LAST];
    logic       expect_ready [0:LAST];
    logic       expect_event [0:LAST];
    logic       expect_flag  [0:LAST];
    logic [3:0] expect_addr  [0:LAST];
    logic       expect_arm   [0:LAST];

    int edge_count = -1;
    int checked = -1;
    int checks = 0;
    int bench_faults = 0;
    int mismatches [6];
    int events_seen = 0;
    int events_expected = 0;
    string signal_names [6] = '{"nrech", "event", "addr", "collision", "ready", "arm"};

    // Flag of the last published event, which decides how arm comes back.
    // Reset and pd count as flagged, because the clamps drive every pair.
    bit flagged = 1'b1;

    // Rising edge `cycles` after the last one seen
    function automatic real cycle_time(input int cycles);
        return edge_time(2 * (edge_count >>> 1) + 2 * cycles);
    endfunction

    function automatic bit writable(input int from);
        if (from <= checked || from > LAST) begin
            bench_faults++;
            $display("bench fault: expectation for edge %0d written at edge %0d", from, checked);
            return 1'b0;
        end
        return 1'b1;
    endfunction

    function automatic void set_nrech(input int from, input logic value);
        if (writable(from))
            for (int k = from; k <= LAST; k++) expect_nrech[k] = value;
    endfunction

    function automatic void set_ready(input int from, input logic value);
        if (writable(from))
            for (int k = from; k <= LAST; k++) expect_ready[k] = value;
    endfunction

    function automatic void set_arm(input int from, input logic value);
        if (writable(from))
            for (int k = from; k <= LAST; k++) expect_arm[k] = value;
    endfunction

    function automatic void set_result(input int from, input logic [3:0] address, input logic flag);
        if (writable(from))
            for (int k = from; k <= LAST; k++) begin
                expect_addr[k] = address;
                expect_flag[k] = flag;
            end
    endfunction

    // An event lasts one cycle, two checks
    function automatic void set_event(input int at);
        if (writable(at) && at < LAST) begin
            expect_event[at] = 1'b1;
            expect_event[at + 1] = 1'b1;
            events_expected++;
        end
    endfunction

    initial
        for (int k = 0; k <= LAST; k++) begin
            expect_nrech[k] = 1'b1;
            expect_ready[k] = 1'b0;
            expect_event[k] = 1'b0;
            expect_flag[k]  = 1'b0;
            expect_addr[k]  = 4'b0000;
            expect_arm[k]   = 1'b0;
        end

    // Reference model
    // A strobe while armed is caught by the next edge of either polarity and
    // seen through a synchroniser on that polarity. The rising chain moves the
    // machine to COLLECT on the fourth half cycle after the catch and the
    // falling chain on the third. The event, the address and the flag come
    // with the fall of nrech at the closing edge, and the flag counts every
    // clash that rose while armed before that edge.
    function automatic int catch_edge(input real strobe_time);
        return edge_after(strobe_time);
    endfunction

    function automatic int collect_edge(input real strobe_time);
        int caught;
        caught = catch_edge(strobe_time);
        return caught + SYNC_HALVES - (caught & 1);
    endfunction

    function automatic int close_edge(input real strobe_time);
        return catch_edge(strobe_time) + WINDOW_HALVES;
    endfunction

    function automatic void expect_recharge(input int at, input int halves);
        set_nrech(at, 1'b0);
        set_nrech(at + halves, 1'b1);
    endfunction

    // Returns the edge that ends the pulse
    function automatic int expect_publish(input real strobe_time, input logic [3:0] address,
                                          input logic flag);
        int close;
        int publish;
        close = close_edge(strobe_time);
        publish = close + (close & 1);
        set_ready(collect_edge(strobe_time), 1'b0);
        set_arm(close, 1'b0);
        set_event(publish);
        set_result(publish, address, flag);
        expect_recharge(close, RECHARGE_HALVES);
        flagged = flag;
        return close + RECHARGE_HALVES;
    endfunction

    // Lines of the pixels re-armed by the pulse that ended at this edge go idle
    function automatic real lines_free(input int release_edge);
        return edge_time(release_edge - RECHARGE_HALVES) + line_release;
    endfunction

    // arm comes back as the pulse ends, or after a flagged event once the
    // pair-clear synchroniser has taken two rising edges of no active pair.
    // It is held at zero up to the last rising edge of the pulse (start).
    // RELEASE goes to IDLE once the lines are seen idle and arm is back, or
    // retries on the rising edge RELEASE_HALVES after start. A pixel that
    // fired inside the recharge pulse, or while the column waited disarmed,
    // holds its lines until the retry pulls nrech low again. clear_time is
    // when the last pair stops clashing. Returns the IDLE edge.
    function automatic int expect_release(input int release_edge, input real idle_time,
                                          input bit held, input real clear_time);
        int idle;
        int arming;
        int enter;
        int retry;
        int start;
        forever begin
            start = release_edge - (release_edge & 1);
            idle = max2(start + 2, rising_after(idle_time) + SYNC_HALVES);
            arming = release_edge;
            if (flagged)
                arming = max2(start + 2 + SYNC_HALVES, rising_after(clear_time) + SYNC_HALVES);
            enter = max2(idle, arming);
            retry = start + RELEASE_HALVES;
            if (!held && enter <= retry) begin
                set_arm(arming, 1'b1);
                set_ready(enter, 1'b1);
                return enter;
            end
            if (arming < retry) set_arm(arming, 1'b1);
            set_arm(retry, 1'b0);
            expect_recharge(retry, RECHARGE_HALVES);
            if (held) idle_time = edge_time(retry) + line_release;
            held = 1'b0;
            release_edge = retry + RECHARGE_HALVES;
        end
    endfunction

    // IDLE with out high and no strobe flag retries after OUT_HALVES of out
    // seen. Returns the edge that ends the pulse.
    function automatic int expect_idle_retry(input int idle, input real out_time);
        int retry;
        retry = max2(idle + 2, rising_after(out_time) + SYNC_HALVES) + OUT_HALVES - 2;
        set_ready(retry, 1'b0);
        set_arm(retry, 1'b0);
        expect_recharge(retry, RECHARGE_HALVES);
        return retry + RECHARGE_HALVES;
    endfunction

    // Wake-up: SETTLE opens with a pulse of two cycles two rising edges after
    // pd falls, goes to IDLE once no pair has been seen active, which clears
    // the flag that the arming rule reads, and times out to RECHARGE after
    // SETTLE_HALVES. idle_time is when the clamps let go. Returns the IDLE
    // edge.
    function automatic int expect_wake(input real pd_fall, input real idle_time);
        int settle;
        int idle;
        settle = rising_after(pd_fall) + SYNC_HALVES;
        expect_recharge(settle, WAKE_HALVES);
        idle = max2(settle + 4, rising_after(idle_time) + SYNC_HALVES);
        if (idle <= settle + SETTLE_HALVES) begin
            set_ready(idle, 1'b1);
            set_arm(idle, 1'b1);
            flagged = 1'b0;
            return idle;
        end
        expect_recharge(settle + SETTLE_HALVES, RECHARGE_HALVES);
        return expect_release(settle + SETTLE_HALVES + RECHARGE_HALVES, idle_time, 1'b0, idle_time);
    endfunction

    // pd quiets every output at once
    function automatic void expect_quiet(input real rise);
        int from;
        from = edge_after(rise - CHECK_DELAY);
        set_nrech(from, 1'b1);
        set_ready(from, 1'b0);
        set_arm(from, 1'b0);
        set_result(from, 4'b0000, 1'b0);
        flagged = 1'b1;
        if (writable(from))
            for (int k = from; k <= LAST; k++)
                if (expect_event[k]) begin
                    expect_event[k] = 1'b0;
                    if ((k & 1) == 0) events_expected--;
                end
    endfunction

    // Checker
    // Outputs are compared CHECK_DELAY after each edge of either polarity,
    // and right after every rise of pd.
    function automatic int mismatch_total();
        int total = 0;
        foreach (mismatches[i]) total += mismatches[i];
        return total;
    endfunction

    function automatic void compare(input int index, input logic [3:0] got,
                                    input logic [3:0] want, input real at);
        checks++;
        if (got !== want) begin
            mismatches[index]++;
            if (mismatch_total() <= 20)
                $display("mismatch at %0.2f ns: %s is %h, expected %h",
                         at, signal_names[index], got, want);
        end
    endfunction

    always @(posedge clk or negedge clk) edge_count++;

    always @(posedge clk or negedge clk) begin
        #(CHECK_DELAY);
        if (edge_count >= 0 && edge_count <= LAST) begin
            checked = edge_count;
            compare(0, nrech, expect_nrech[edge_count], $realtime);
            compare(1, event_o, expect_event[edge_count], $realtime);
            compare(2, addr, expect_addr[edge_count], $realtime);
            compare(3, collision, expect_flag[edge_count], $realtime);
            compare(4, ready, expect_ready[edge_count], $realtime);
            compare(5, dut.arm, expect_arm[edge_count], $realtime);
            if (event_o === 1'b1 && (edge_count & 1) == 0) events_seen++;
        end
    end

    // Outputs right after pd rises
    task automatic check_quiet();
        compare(0, nrech, 1'b1, $realtime);
        compare(1, event_o, 1'b0, $realtime);
        compare(2, addr, 4'b0000, $realtime);
        compare(3, collision, 1'b0, $realtime);
        compare(4, ready, 1'b0, $realtime);
        compare(5, dut.arm, 1'b0, $realtime);
    endtask

    // Cases
    // Each case starts with the column in IDLE and ends back in IDLE.
    int idle_edge;
    bit in_window;

    // Two pixels, then the column back in IDLE
    task automatic fire_pair(input int first, input real first_time,
                             input int second, input real second_time);
        fork
            fire(first, first_time);
            fire(second, second_time);
        join_none
        wait_edge(idle_edge + 4);
    endtask

    task automatic lone(input int pixel, input real phase);
        real strobe_time;
        int release_edge;
        strobe_time = cycle_time(3) + phase;
        release_edge = expect_publish(strobe_time, pixel, 1'b0);
        idle_edge = expect_release(release_edge, lines_free(release_edge), 1'b0, 0.0);
        fork
            fire(pixel, strobe_time - STROBE_DELAY);
        join_none
        wait_edge(idle_edge + 4);
    endtask

    // The second avalanche comes `offset` after the first (from_close = 0)
    // or after the edge where nrech falls (from_close = 1).
    task automatic pair(input int first, input int second, input real phase,
                        input real offset, input bit from_close);
        real strobe_time;
        real second_time;
        real close;
        int release_edge;
        strobe_time = cycle_time(3) + phase;
        close = edge_time(close_edge(strobe_time));
        second_time = from_close ? close + offset : strobe_time - STROBE_DELAY + offset;
        in_window = second_time < close;
        release_edge = expect_publish(strobe_time, first, in_window);
        if (in_window)
            idle_edge = expect_release(release_edge, close + line_release, 1'b0,
                                       close + line_release);
        else
            idle_edge = expect_release(release_edge, 0.0, 1'b1, 0.0);
        fire_pair(first, strobe_time - STROBE_DELAY, second, second_time);
    endtask

    // A 20 ns pair must be flagged at every phase
    task automatic pair_20ns(input int first, input int second, input real phase);
        pair(first, second, phase, 20.0, 1'b0);
        if (!in_window) begin
            bench_faults++;
            $display("bench fault: the 20 ns pair at phase %0.3f ns falls outside the window", phase);
        end
    endtask

    // A pair whose lines are still both active when the pulse ends, so arm
    // waits for them to clear, then a lone event that must come out unflagged
    // with its own address. The second avalanche comes `offset` after the
    // first, or after the closing edge (from_close), as in pair.
    task automatic pair_then_lone(input int first, input int second, input real phase,
                                  input real offset, input bit from_close,
                                  input int pixel, input real lone_phase);
        line_release = 6.5;
        pair(first, second, phase, offset, from_close);
        line_release = LINE_RELEASE;
        lone(pixel, lone_phase);
    endtask

    // A photon 0.5 ns after the window of an unflagged event closes, re-armed
    // by the same pulse as in the column, where nrech_h falls about 2 ns after
    // the edge. Its rails clash with the first pixel's until both lines free,
    // after arm has come back. A clash that was up before arm sets no flag,
    // so the next lone event comes out unflagged with its own address.
    task automatic after_close_then_lone(input int first, input int second, input real phase,
                                         input int pixel, input real lone_phase);
        real strobe_time;
        real close;
        int release_edge;
        line_release = 6.5;
        strobe_time = cycle_time(3) + phase;
        close = edge_time(close_edge(strobe_time));
        release_edge = expect_publish(strobe_time, first, 1'b0);
        idle_edge = expect_release(release_edge, close + line_release, 1'b0, 0.0);
        fork
            fire(first, strobe_time - STROBE_DELAY);
            begin
                wait_until(close + 0.5);
                fired[second] = 1'b1;
                wait_until(close + line_release);
                fired[second] = 1'b0;
            end
        join_none
        wait_edge(idle_edge + 4);
        line_release = LINE_RELEASE;
        lone(pixel, lone_phase);
    endtask

    // A third pixel fires 0.5 ns after the pair's lines go idle, while arm
    // still waits. Its strobe is ignored, and its lines are held until a
    // retry from RELEASE, with no event. Then a lone event.
    task automatic pair_then_waiting(input int first, input int second, input real phase,
                                     input int waiting, input int pixel, input real lone_phase);
        real strobe_time;
        real clear_time;
        int release_edge;
        line_release = 6.5;
        strobe_time = cycle_time(3) + phase;
        clear_time = edge_time(close_edge(strobe_time)) + line_release;
        release_edge = expect_publish(strobe_time, first, 1'b1);
        idle_edge = expect_release(release_edge, 0.0, 1'b1, clear_time);
        fork
            fire(first, strobe_time - STROBE_DELAY);
            fire(second, strobe_time - STROBE_DELAY + 5.0);
            fire(waiting, clear_time + 0.5);
        join_none
        wait_edge(idle_edge + 4);
        line_release = LINE_RELEASE;
        lone(pixel, lone_phase);
    endtask

    // A photon `offset` after the edge that ends the pulse, fired while MR
    // still holds the first pixel's lines (offset < 0) or just after.
    task automatic after_release(input int first, input int second, input real phase,
                                 input real offset);
        real strobe_time;
        real second_time;
        int release_edge;
        int idle;
        strobe_time = cycle_time(3) + phase;
        release_edge = expect_publish(strobe_time, first, 1'b0);
        idle = expect_release(release_edge, lines_free(release_edge), 1'b0, 0.0);
        second_time = edge_time(release_edge) + offset;
        release_edge = expect_publish(second_time + STROBE_DELAY, second, 1'b0);
        idle_edge = expect_release(release_edge, lines_free(release_edge), 1'b0, 0.0);
        fire_pair(first, strobe_time - STROBE_DELAY, second, second_time);
    endtask

    // A photon late in the recharge pulse strobes while disarmed, after the
    // first pixel's lines were seen idle. IDLE then sees out without a flag
    // and retries, with no event. Only a pulse that began on a falling edge
    // leaves a rising edge to see the lines idle, and only with lines that
    // come back within half a cycle.
    task automatic late_in_recharge(input int first, input int second, input real phase,
                                    input real offset);
        real strobe_time;
        real second_time;
        int release_edge;
        int idle;
        line_release = 1.5;
        strobe_time = cycle_time(3) + phase;
        release_edge = expect_publish(strobe_time, first, 1'b0);
        second_time = edge_time(release_edge - RECHARGE_HALVES) + offset;
        idle = expect_release(release_edge, lines_free(release_edge), 1'b0, 0.0);
        release_edge = expect_idle_retry(idle, second_time);
        idle_edge = expect_release(release_edge, lines_free(release_edge), 1'b0, 0.0);
        fire_pair(first, strobe_time - STROBE_DELAY, second, second_time);
        line_release = LINE_RELEASE;
    endtask

    task automatic power_down(input real rise);
        expect_quiet(rise);
        wait_until(rise);
        pd = 1'b1;
        clamp = 1'b1;
        #0.1 check_quiet();
    endtask

    // pd falls, and the clamps let go lines_busy later
    task automatic release_pd(input real fall, input real lines_busy);
        wait_until(fall);
        pd = 1'b0;
        wait_until(fall + lines_busy);
        clamp = 1'b0;
    endtask

    task automatic power_up(input real fall, input real lines_busy);
        idle_edge = expect_wake(fall, fall + lines_busy);
        release_pd(fall, lines_busy);
        wait_edge(idle_edge + 4);
    endtask

    task automatic wake_and_fire(input int pixel);
        power_up(cycle_time(4) + 0.7, BIAS_START);
        lone(pixel, 2.3);
    endtask

    // A dark count while SETTLE waits, `delay` after pd falls: before the
    // clamps let go, where its lines hold out and one rail of each pair, or
    // after, with its strobe before arm. SETTLE arms once no pair is seen
    // active, IDLE retires the pixel after OUT_HALVES of out, and the retry
    // arms at once, so a photon `offset` after the edge that ends its pulse
    // is published with its own address.
    task automatic wake_with_dark(input int dark, input real delay, input int photon,
                                  input real offset);
        real fall;
        real photon_time;
        int idle;
        int release_edge;
        fall = cycle_time(4) + 0.7;
        idle = expect_wake(fall, fall + BIAS_START);
        if (delay >= BIAS_START && fall + delay + STROBE_DELAY >= edge_time(idle)) begin
            bench_faults++;
            $display("bench fault: the dark count %0.1f ns after pd falls strobes after arm", delay);
        end
        release_edge = expect_idle_retry(idle, fall + delay);
        idle = expect_release(release_edge, lines_free(release_edge), 1'b0, 0.0);
        photon_time = edge_time(release_edge) + offset;
        release_edge = expect_publish(photon_time + STROBE_DELAY, photon, 1'b0);
        idle_edge = expect_release(release_edge, lines_free(release_edge), 1'b0, 0.0);
        fork
            fire(dark, fall + delay);
            fire(photon, photon_time);
        join_none
        release_pd(fall, BIAS_START);
        wait_edge(idle_edge + 4);
    endtask

    // Stimulus
    real phases [18] = '{0.1, 0.3, 0.55, 0.8, 1.05, 1.3, 1.55, 1.8, 1.95,
                         2.05, 2.3, 2.55, 2.8, 3.05, 3.3, 3.55, 3.8, 3.9};
    real edge_phases [4] = '{0.001, 1.999, 2.001, 3.999};
    int settle;
    int publish;
    real fall;
    real strobe_time;

    initial begin
        // Reset with pd high, then the first wake-up
        wait_until(10.3);
        rst_n = 1'b1;
        power_up(edge_time(16) + 1.1, BIAS_START);
        lone(5, 1.7);

        // Lone events at every clock phase
        foreach (phases[i])
            lone((3 * i + 1) % 16, phases[i]);

        // Strobes 1 ps after and before a falling and a rising edge
        foreach (edge_phases[i]) begin
            lone(4'b0000, edge_phases[i]);
            lone(4'b1111, edge_phases[i]);
        end

        // Pairs inside the window, up to its last instant
        pair(4'b0000, 4'b1000, 0.4, 5.0, 1'b0);
        pair(4'b1111, 4'b0111, 2.9, 20.0, 1'b0);
        pair(4'b0101, 4'b1010, 1.2, 2.0, 1'b0);
        pair(4'b0011, 4'b0010, 3.7, 9.0, 1'b0);
        pair(4'b1001, 4'b1101, 0.9, 14.0, 1'b0);
        pair(4'b0110, 4'b0100, 2.2, -3.5, 1'b1);
        pair(4'b1100, 4'b1110, 3.3, -2.0, 1'b1);
        pair(4'b0001, 4'b0000, 0.2, -0.5, 1'b1);
        pair(4'b1011, 4'b0011, 1.6, -0.1, 1'b1);

        // 20 ns pairs at both ends of the window, on either edge
        foreach (edge_phases[i])
            pair_20ns(4'b0000, 4'b1111, edge_phases[i]);

        // Pairs outside it: the second fires inside the one-cycle pulse, is
        // held through RELEASE and retried
        pair(4'b0010, 4'b1101, 2.6, 0.1, 1'b1);
        pair(4'b1110, 4'b0001, 0.6, 1.0, 1'b1);
        pair(4'b0111, 4'b1000, 3.1, 2.0, 1'b1);
        pair(4'b1010, 4'b0110, 1.2, 2.5, 1'b1);
        pair(4'b0100, 4'b1001, 2.2, 2.9, 1'b1);

        // A pair still active as the pulse ends, then a lone event, on either
        // edge, with the clash early or just before the close, and with a
        // strobe while arm waits
        pair_then_lone(4'b0011, 4'b1100, 0.5, 5.0, 1'b0, 4'b0110, 2.5);
        pair_then_lone(4'b1001, 4'b0110, 2.5, 5.0, 1'b0, 4'b1110, 0.5);
        // the second avalanche 0.3 ns before the window closes, after the
        // pair-clear synchroniser last saw no clash
        pair_then_lone(4'b0101, 4'b0100, 0.7, -0.3, 1'b1, 4'b1011, 2.7);
        pair_then_lone(4'b1110, 4'b0110, 2.7, -0.3, 1'b1, 4'b0001, 0.7);
        after_close_then_lone(4'b0011, 4'b1001, 0.5, 4'b0101, 2.5);
        after_close_then_lone(4'b1100, 4'b0110, 2.5, 4'b1010, 0.5);
        pair_then_waiting(4'b0010, 4'b1010, 0.5, 4'b0111, 4'b1100, 2.5);
        pair_then_waiting(4'b1000, 4'b1001, 2.5, 4'b0100, 4'b0011, 0.5);

        // Photons in the recharge pulse are lost without an event, and a
        // strobe after the arming edge is published with its own address
        late_in_recharge(4'b1010, 4'b0101, 1.4, 2.4);
        after_release(4'b0100, 4'b1011, 2.7, -0.5);
        after_release(4'b1101, 4'b0110, 0.5, 0.5);
        after_release(4'b0001, 4'b1110, 1.7, -0.5);

        // pd in SLEEP, before and after the reset synchroniser lets go
        power_down(cycle_time(2) + 1.0);
        fall = cycle_time(4) + 0.3;
        wait_until(fall);
        pd = 1'b0;
        power_down(edge_time(rising_after(fall)) + 1.0);
        fall = cycle_time(4) + 0.3;
        wait_until(fall);
        pd = 1'b0;
        power_down(edge_time(rising_after(fall) + 2) + 1.0);
        wake_and_fire(4'b1000);

        // pd in SETTLE, during its recharge pulse
        power_down(cycle_time(2) + 1.0);
        fall = cycle_time(4) + 1.9;
        settle = rising_after(fall) + SYNC_HALVES;
        expect_recharge(settle, WAKE_HALVES);
        wait_until(fall);
        pd = 1'b0;
        power_down(edge_time(settle) + 1.0);
        wake_and_fire(4'b0111);

        // pd in IDLE
        power_down(cycle_time(2) + 1.0);
        wake_and_fire(4'b1001);

        // pd in COLLECT, RECHARGE and RELEASE
        for (int state = 0; state < 3; state++) begin
            strobe_time = cycle_time(3) + 0.8 + state;
            fork
                fire(4'b0110 + state, strobe_time - STROBE_DELAY);
            join_none
            if (state == 0) begin
                set_ready(collect_edge(strobe_time), 1'b0);
                power_down(edge_time(collect_edge(strobe_time) + 2) + 1.0);
            end else begin
                publish = expect_publish(strobe_time, 4'b0110 + state, 1'b0) - RECHARGE_HALVES;
                if (state == 2) set_arm(publish + RECHARGE_HALVES, 1'b1);
                power_down(edge_time(publish + (state == 1 ? 1 : RECHARGE_HALVES)) + 1.0);
            end
            wake_and_fire(4'b1100 + state);
        end

        // A dark count in SETTLE, in and after its recharge pulse and once
        // the clamps have let go, then a photon just after the retry
        power_down(cycle_time(2) + 1.0);
        wake_with_dark(4'b0011, 14.0, 4'b1010, 0.5);
        power_down(cycle_time(2) + 1.0);
        wake_with_dark(4'b1100, 21.0, 4'b0101, 2.5);
        power_down(cycle_time(2) + 1.0);
        wake_with_dark(4'b0110, BIAS_START + 1.5, 4'b1001, 0.5);

        // SETTLE times out while the lines are still clamped
        power_down(cycle_time(2) + 1.0);
        power_up(cycle_time(4) + 2.9, 100.0);
        lone(4'b0011, 3.1);

        wait_edge(edge_count + 8);
        $display("checks = %0d", checks);
        $display("events = %0d seen, %0d expected", events_seen, events_expected);
        for (int i = 0; i < 6; i++)
            $display("mismatches %s = %0d", signal_names[i], mismatches[i]);
        $display("bench faults = %0d", bench_faults);
        $display("failures = %0d", mismatch_total() + bench_faults);
        $finish;
    end

    // Watchdog: no figure is printed if the cases hang
    initial begin
        #(HALF * LAST);
        $display("watchdog: the cases did not finish");
        $finish;
    end

endmodule
