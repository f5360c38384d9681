`timescale 1ns / 1ps

// Reset test of column_fsm: no output may be unknown once reset is released
module column_fsm_reset_tb;

    localparam real PERIOD  = 4.0;
    localparam real STEP    = 0.25;
    localparam int  SAMPLES = 8000;

    logic       clk = 1'bx;
    logic       rst_n = 1'b0;
    logic       pd = 1'bx;
    logic       strobe = 1'bx;
    logic       out = 1'bx;
    logic [3:0] a = 4'bxxxx;
    logic [3:0] ab = 4'bxxxx;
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

    // The clock too is unknown for the first 10 ns
    initial begin
        #10 clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // Random inputs
    // pd is high on one draw in 64 and each line on one in 8, so most of the
    // run is awake, the lines are often idle and every state is visited.
    int seed = 7;
    bit randomise = 1'b0;

    always #0.7 if (randomise) begin
        pd     = ($random(seed) & 63) == 0;
        strobe = $random(seed);
        out    = ($random(seed) & 7) == 0;
        a      = $random(seed) & $random(seed) & $random(seed);
        ab     = $random(seed) & $random(seed) & $random(seed);
    end

    // Unknown output bits
    // Icarus reports $isunknown of a concatenation as 1 even when every bit
    // is known, so each bit is tested alone.
    int unknown = 0;
    int samples = 0;
    int events = 0;
    int ready_rises = 0;

    // Coverage of the random run
    always @(posedge event_o) if (rst_n) events++;
    always @(posedge ready) if (rst_n) ready_rises++;

    task automatic sample();
        samples++;
        if ($isunknown(nrech))     unknown++;
        if ($isunknown(event_o))   unknown++;
        if ($isunknown(collision)) unknown++;
        if ($isunknown(ready))     unknown++;
        for (int j = 0; j < 4; j++)
            if ($isunknown(addr[j])) unknown++;
    endtask

    initial begin
        #40.3 randomise = 1'b1;
        #60.0 rst_n = 1'b1;
        repeat (SAMPLES) begin
            #(STEP) sample();
        end
        $display("samples = %0d, events = %0d, ready rises = %0d", samples, events, ready_rises);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
