`timescale 1ns / 1ps

// Self-checking bench of column_fsm against a reference model of its sequences
module column_fsm_tb;

    localparam real PERIOD       = 4.0;
    localparam real FIRST_EDGE   = 2.0;
    localparam real STROBE_DELAY = 1.3;   // delay line, out to strobe
    localparam real LINE_RELEASE = 3.0;   // nrech falling to the lines idle
    localparam real BIAS_START   = 48.0;  // pd falling to the lines idle
    localparam int  LAST         = 4095;  // last clock edge the bench can check

    // Reference model timing, from the architecture's state table
    localparam int SYNC_EDGES      = 2;   // two-flop synchronisers
    localparam int COLLECT_CYCLES  = 4;
    localparam int RECHARGE_CYCLES = 2;
    localparam int RELEASE_CYCLES  = 4;
    localparam int OUT_CYCLES      = 4;   // out high in IDLE without a flag
    localparam int SETTLE_CYCLES   = 16;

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

    task automatic fire(input int pixel, input real time_ns);
        wait_until(time_ns);
        fired[pixel] = 1'b1;
        @(negedge nrech or posedge pd);
        if (!pd) #(LINE_RELEASE);
        fired[pixel] = 1'b0;
    endtask

    // Clock edges
    function automatic real edge_time(input int edge_index);
        return FIRST_EDGE + PERIOD * edge_index;
    endfunction

    function automatic int edge_after(input real time_ns);
        return $rtoi($floor((time_ns - FIRST_EDGE) / PERIOD)) + 1;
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

    int edge_count = -1;
    int checked = -1;
    int checks = 0;
    int bench_faults = 0;
    int mismatches [5];
    int events_seen = 0;
    int events_expected = 0;
    string signal_names [5] = '{"nrech", "event", "addr", "collision", "ready"};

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

    function automatic void set_result(input int from, input logic [3:0] address, input logic flag);
        if (writable(from))
            for (int k = from; k <= LAST; k++) begin
                expect_addr[k] = address;
                expect_flag[k] = flag;
            end
    endfunction

    function automatic void set_event(input int at);
        if (writable(at)) begin
            expect_event[at] = 1'b1;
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
        end

    // Reference model
    // A strobe while armed is seen through the synchroniser and moves the
    // machine to COLLECT; the event, the address and the flag come with the
    // fall of nrech when COLLECT ends, and the flag counts every clash before
    // that edge.
    function automatic int collect_edge(input real strobe_time);
        return edge_after(strobe_time) + SYNC_EDGES;
    endfunction

    function automatic void expect_recharge(input int at);
        set_nrech(at, 1'b0);
        set_nrech(at + RECHARGE_CYCLES, 1'b1);
    endfunction

    // Returns the edge that enters RELEASE
    function automatic int expect_publish(input int collect, input logic [3:0] address,
                                          input logic flag);
        int publish;
        publish = collect + COLLECT_CYCLES;
        set_ready(collect, 1'b0);
        set_event(publish);
        set_result(publish, address, flag);
        expect_recharge(publish);
        return publish + RECHARGE_CYCLES;
    endfunction

    // Lines of the pixels published at this RELEASE go idle
    function automatic real lines_free(input int release_edge);
        return edge_time(release_edge - RECHARGE_CYCLES) + LINE_RELEASE;
    endfunction

    // RELEASE goes to IDLE once the lines are seen idle, or retries after
    // RELEASE_CYCLES. A pixel that fired inside the recharge pulse holds its
    // lines until the retry pulls nrech low again. Returns the IDLE edge.
    function automatic int expect_release(input int release_edge, input real idle_time,
                                          input bit held);
        int idle;
        int retry;
        forever begin
            idle = max2(release_edge + 1, edge_after(idle_time) + SYNC_EDGES);
            if (!held && idle <= release_edge + RELEASE_CYCLES) begin
                set_ready(idle, 1'b1);
                return idle;
            end
            retry = release_edge + RELEASE_CYCLES;
            expect_recharge(retry);
            if (held) idle_time = edge_time(retry) + LINE_RELEASE;
            held = 1'b0;
            release_edge = retry + RECHARGE_CYCLES;
        end
    endfunction

    // IDLE with out high and no strobe flag retries after OUT_CYCLES cycles
    // of out seen. Returns the edge that enters RELEASE.
    function automatic int expect_idle_retry(input int idle, input real out_time);
        int retry;
        retry = max2(idle + 1, edge_after(out_time) + SYNC_EDGES) + OUT_CYCLES - 1;
        set_ready(retry, 1'b0);
        expect_recharge(retry);
        return retry + RECHARGE_CYCLES;
    endfunction

    // Wake-up: SETTLE opens with a recharge pulse two edges after pd falls,
    // goes to IDLE once the lines are seen idle, and times out to RECHARGE
    // after SETTLE_CYCLES. Returns the IDLE edge.
    function automatic int expect_wake(input real pd_fall, input real idle_time);
        int settle;
        int idle;
        settle = edge_after(pd_fall) + SYNC_EDGES;
        expect_recharge(settle);
        idle = max2(settle + 2, edge_after(idle_time) + SYNC_EDGES);
        if (idle <= settle + SETTLE_CYCLES) begin
            set_ready(idle, 1'b1);
            return idle;
        end
        expect_recharge(settle + SETTLE_CYCLES);
        return expect_release(settle + SETTLE_CYCLES + RECHARGE_CYCLES, idle_time, 1'b0);
    endfunction

    // pd quiets every output at once
    function automatic void expect_quiet(input real rise);
        int from;
        from = edge_after(rise - PERIOD / 2);
        set_nrech(from, 1'b1);
        set_ready(from, 1'b0);
        set_result(from, 4'b0000, 1'b0);
        if (writable(from))
            for (int k = from; k <= LAST; k++)
                if (expect_event[k]) begin
                    expect_event[k] = 1'b0;
                    events_expected--;
                end
    endfunction

    // Checker
    // Outputs are compared half a period after each edge, and right after
    // every rise of pd.
    function automatic void compare(input int index, input logic [3:0] got,
                                    input logic [3:0] want, input real at);
        checks++;
        if (got !== want) begin
            mismatches[index]++;
            if (mismatches[0] + mismatches[1] + mismatches[2] + mismatches[3] + mismatches[4] <= 20)
                $display("mismatch at %0.2f ns: %s is %h, expected %h",
                         at, signal_names[index], got, want);
        end
    endfunction

    always @(posedge clk) edge_count++;

    always @(negedge clk)
        if (edge_count >= 0 && edge_count <= LAST) begin
            checked = edge_count;
            compare(0, nrech, expect_nrech[edge_count], $realtime);
            compare(1, event_o, expect_event[edge_count], $realtime);
            compare(2, addr, expect_addr[edge_count], $realtime);
            compare(3, collision, expect_flag[edge_count], $realtime);
            compare(4, ready, expect_ready[edge_count], $realtime);
            if (event_o === 1'b1) events_seen++;
        end

    // Outputs right after pd rises
    task automatic check_quiet();
        compare(0, nrech, 1'b1, $realtime);
        compare(1, event_o, 1'b0, $realtime);
        compare(2, addr, 4'b0000, $realtime);
        compare(3, collision, 1'b0, $realtime);
        compare(4, ready, 1'b0, $realtime);
    endtask

    // Cases
    // Each case starts with the column in IDLE and ends back in IDLE.
    int idle_edge;

    // Two pixels, then the column back in IDLE
    task automatic fire_pair(input int first, input real first_time,
                             input int second, input real second_time);
        fork
            fire(first, first_time);
            fire(second, second_time);
        join_none
        wait_edge(idle_edge + 2);
    endtask

    task automatic lone(input int pixel, input real phase);
        real strobe_time;
        int release_edge;
        strobe_time = edge_time(edge_count + 3) + phase;
        release_edge = expect_publish(collect_edge(strobe_time), pixel, 1'b0);
        idle_edge = expect_release(release_edge, lines_free(release_edge), 1'b0);
        fork
            fire(pixel, strobe_time - STROBE_DELAY);
        join_none
        wait_edge(idle_edge + 2);
    endtask

    // The second avalanche comes `offset` after the first (from_close = 0)
    // or after the edge where nrech falls (from_close = 1).
    task automatic pair(input int first, input int second, input real phase,
                        input real offset, input bit from_close);
        real strobe_time;
        real second_time;
        real close;
        int release_edge;
        bit in_window;
        strobe_time = edge_time(edge_count + 3) + phase;
        close = edge_time(collect_edge(strobe_time) + COLLECT_CYCLES);
        second_time = from_close ? close + offset : strobe_time - STROBE_DELAY + offset;
        in_window = second_time < close;
        release_edge = expect_publish(collect_edge(strobe_time), first, in_window);
        if (in_window)
            idle_edge = expect_release(release_edge, close + LINE_RELEASE, 1'b0);
        else
            idle_edge = expect_release(release_edge, 0.0, 1'b1);
        fire_pair(first, strobe_time - STROBE_DELAY, second, second_time);
    endtask

    // A photon `offset` after the edge that enters RELEASE, fired while MR
    // still holds the first pixel's lines (offset < 0) or just after.
    task automatic after_release(input int first, input int second, input real phase,
                                 input real offset);
        real strobe_time;
        real second_time;
        int release_edge;
        int idle;
        strobe_time = edge_time(edge_count + 3) + phase;
        release_edge = expect_publish(collect_edge(strobe_time), first, 1'b0);
        idle = expect_release(release_edge, lines_free(release_edge), 1'b0);
        second_time = edge_time(release_edge) + offset;
        release_edge = expect_publish(collect_edge(second_time + STROBE_DELAY), second, 1'b0);
        idle_edge = expect_release(release_edge, lines_free(release_edge), 1'b0);
        fire_pair(first, strobe_time - STROBE_DELAY, second, second_time);
    endtask

    // A photon late in the recharge pulse, after the first pixel's lines were
    // seen idle, strobes while disarmed: IDLE sees out without a flag and
    // retries, with no event.
    task automatic late_in_recharge(input int first, input int second, input real phase,
                                    input real offset);
        real strobe_time;
        real second_time;
        int release_edge;
        int idle;
        strobe_time = edge_time(edge_count + 3) + phase;
        release_edge = expect_publish(collect_edge(strobe_time), first, 1'b0);
        second_time = edge_time(release_edge - RECHARGE_CYCLES) + offset;
        idle = expect_release(release_edge, lines_free(release_edge), 1'b0);
        release_edge = expect_idle_retry(idle, second_time);
        idle_edge = expect_release(release_edge, lines_free(release_edge), 1'b0);
        fire_pair(first, strobe_time - STROBE_DELAY, second, second_time);
    endtask

    task automatic power_down(input real rise);
        expect_quiet(rise);
        wait_until(rise);
        pd = 1'b1;
        clamp = 1'b1;
        #0.1 check_quiet();
    endtask

    task automatic power_up(input real fall, input real lines_busy);
        idle_edge = expect_wake(fall, fall + lines_busy);
        wait_until(fall);
        pd = 1'b0;
        wait_until(fall + lines_busy);
        clamp = 1'b0;
        wait_edge(idle_edge + 2);
    endtask

    task automatic wake_and_fire(input int pixel);
        power_up(edge_time(edge_count + 4) + 0.7, BIAS_START);
        lone(pixel, 2.3);
    endtask

    // Stimulus
    real phases [18] = '{0.1, 0.3, 0.55, 0.8, 1.05, 1.3, 1.55, 1.8, 1.95,
                         2.05, 2.3, 2.55, 2.8, 3.05, 3.3, 3.55, 3.8, 3.9};
    int settle;
    int publish;
    real fall;
    real strobe_time;

    initial begin
        // Reset with pd high, then the first wake-up
        wait_until(10.3);
        rst_n = 1'b1;
        power_up(edge_time(8) + 1.1, BIAS_START);
        lone(5, 1.7);

        // Lone events at every clock phase
        foreach (phases[i])
            lone((3 * i + 1) % 16, phases[i]);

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

        // Pairs outside it: the second is held through RELEASE and retried
        pair(4'b0010, 4'b1101, 2.6, 0.1, 1'b1);
        pair(4'b1110, 4'b0001, 0.6, 1.0, 1'b1);
        pair(4'b0111, 4'b1000, 3.1, 2.0, 1'b1);

        // Photons in the recharge pulse are lost without an event, and a
        // strobe after the arming edge is published with its own address
        late_in_recharge(4'b1010, 4'b0101, 1.4, 6.0);
        after_release(4'b0100, 4'b1011, 2.7, -1.0);
        after_release(4'b1101, 4'b0110, 0.5, 0.5);

        // pd in SLEEP, before and after the reset synchroniser lets go
        power_down(edge_time(edge_count + 2) + 1.0);
        fall = edge_time(edge_count + 4) + 0.3;
        wait_until(fall);
        pd = 1'b0;
        power_down(edge_time(edge_after(fall)) + 1.0);
        fall = edge_time(edge_count + 4) + 0.3;
        wait_until(fall);
        pd = 1'b0;
        power_down(edge_time(edge_after(fall) + 1) + 1.0);
        wake_and_fire(4'b1000);

        // pd in SETTLE, during its recharge pulse
        power_down(edge_time(edge_count + 2) + 1.0);
        fall = edge_time(edge_count + 4) + 1.9;
        settle = edge_after(fall) + SYNC_EDGES;
        expect_recharge(settle);
        wait_until(fall);
        pd = 1'b0;
        power_down(edge_time(settle) + 1.0);
        wake_and_fire(4'b0111);

        // pd in IDLE
        power_down(edge_time(edge_count + 2) + 1.0);
        wake_and_fire(4'b1001);

        // pd in COLLECT, RECHARGE and RELEASE
        for (int state = 0; state < 3; state++) begin
            strobe_time = edge_time(edge_count + 3) + 0.8 + state;
            fork
                fire(4'b0110 + state, strobe_time - STROBE_DELAY);
            join_none
            if (state == 0) begin
                set_ready(collect_edge(strobe_time), 1'b0);
                power_down(edge_time(collect_edge(strobe_time) + 1) + 1.0);
            end else begin
                publish = expect_publish(collect_edge(strobe_time), 4'b0110 + state, 1'b0)
                          - RECHARGE_CYCLES;
                power_down(edge_time(publish + (state == 1 ? 1 : RECHARGE_CYCLES)) + 1.0);
            end
            wake_and_fire(4'b1100 + state);
        end

        // SETTLE times out while the lines are still clamped
        power_down(edge_time(edge_count + 2) + 1.0);
        power_up(edge_time(edge_count + 4) + 2.9, 100.0);
        lone(4'b0011, 3.1);

        wait_edge(edge_count + 4);
        $display("checks = %0d", checks);
        $display("events = %0d seen, %0d expected", events_seen, events_expected);
        for (int i = 0; i < 5; i++)
            $display("mismatches %s = %0d", signal_names[i], mismatches[i]);
        $display("bench faults = %0d", bench_faults);
        $display("failures = %0d", mismatches[0] + mismatches[1] + mismatches[2] + mismatches[3] + mismatches[4] + bench_faults);
        $finish;
    end

    // Watchdog: no figure is printed if the cases hang
    initial begin
        #(PERIOD * LAST);
        $display("watchdog: the cases did not finish");
        $finish;
    end

endmodule
