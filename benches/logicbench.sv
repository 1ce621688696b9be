//==============================================================================
// logicbench.sv   Self-checking bench of the model and ready logic
//==============================================================================
`timescale 1ns/1ps

module logicbench;

    //--------------------------------------------------------------------------
    // Settings
    //--------------------------------------------------------------------------
    localparam real PERIOD       = 1000.0 / 17.93;
    localparam int  LATENCY      = 258;      // two synchroniser stages, 256 counted
    localparam real GLITCH       = 2.0;
    localparam real SAMPLE       = 1.0;
    localparam int  MAX_SAMPLES  = 400000;
    localparam int  MAX_EVENTS   = 1000;
    localparam real TIMEOUT      = 2.0e6;

    localparam int  CHECKS       = 8;
    localparam int  KNOWN        = 0;
    localparam int  HELD_LOW     = 1;
    localparam int  STARTUP      = 2;
    localparam int  GLITCH_READY = 3;
    localparam int  GLITCH_COUNT = 4;
    localparam int  EN_COUNT     = 5;
    localparam int  LOST_AMP_OK  = 6;
    localparam int  LOST_EN      = 7;

    string check_name [CHECKS] = '{
        "reset: clk, ready and vdrive known from time 0",
        "ready low while en_int or amp_ok is low",
        "start-up: ready after 256 synchronised cycles",
        "amp_ok glitch after ready",
        "amp_ok glitch while counting",
        "en toggled while counting",
        "lost clock: amp_ok falls while ready is high",
        "lost clock: en pulse leaves no stale ready"};
    bit check_failed [CHECKS];

    //--------------------------------------------------------------------------
    // Model
    //--------------------------------------------------------------------------
    logic en   = 1'b1;
    real  vamp = 0.3;
    wire  clk;
    wire  ready;
    real  vdrive;

    phasetia #(.rm(8800.0), .q(200.0)) dut (
        .en(en), .vamp(vamp), .clk(clk), .ready(ready), .vdrive(vdrive));

    //--------------------------------------------------------------------------
    // Bookkeeping
    //--------------------------------------------------------------------------
    function automatic void report();
        int failures = 0;
        foreach (check_failed[i])
            failures += check_failed[i];
        $display("failures = %0d", failures);
        $finish;
    endfunction

    task automatic fail(input int check, input string detail);
        if (!check_failed[check]) begin
            check_failed[check] = 1'b1;
            $display("FAIL %s: %s at %0.3f us", check_name[check], detail, $realtime / 1000.0);
        end
    endtask

    int  edges = 0;
    real last_edge = -1.0;

    always @(posedge clk) begin
        edges++;
        last_edge = $realtime;
    end

    //--------------------------------------------------------------------------
    // Checks at every sample
    //--------------------------------------------------------------------------
    // Samples sit 1 ps after each nanosecond, and a clear must have held for
    // one whole sample, so that no check races the event it looks at.
    bit clear_before = 1'b0;

    initial begin
        #0.001;
        forever begin
            if ($isunknown(clk) || $isunknown(ready))
                fail(KNOWN, $sformatf("clk %b, ready %b", clk, ready));
            if (vdrive != vdrive || vdrive > 1.0e6 || vdrive < -1.0e6)
                fail(KNOWN, "vdrive not a number");
            if (clear_before && !(dut.en_int === 1'b1 && dut.amp_ok === 1'b1) && ready !== 1'b0)
                fail(HELD_LOW, $sformatf("ready %b, en_int %b, amp_ok %b", ready, dut.en_int, dut.amp_ok));
            clear_before = !(dut.en_int === 1'b1 && dut.amp_ok === 1'b1);
            #(SAMPLE);
        end
    end

    always @(clk or ready)
        if ($isunknown(clk) || $isunknown(ready))
            fail(KNOWN, $sformatf("clk %b, ready %b", clk, ready));

    //--------------------------------------------------------------------------
    // Waits
    //--------------------------------------------------------------------------
    // en_int and amp_ok both high. The count starts 1 ps later, from the clk
    // edges strictly before the release; on an edge, the synchroniser may
    // take that edge or the next.
    task automatic wait_release(output int start, output bit on_edge);
        realtime released;
        for (int n = 0; n < MAX_EVENTS && !(dut.en_int === 1'b1 && dut.amp_ok === 1'b1); n++)
            @(dut.en_int or dut.amp_ok);
        released = $realtime;
        #0.001;
        on_edge = last_edge == released;
        start   = edges - on_edge;
    endtask

    // clk edges from start until ready rises, -1 if it never does
    task automatic wait_ready(input int start, output int cycles);
        cycles = -1;
        for (int n = 0; n < MAX_SAMPLES && cycles < 0; n++) begin
            #(SAMPLE);
            if (ready === 1'b1) cycles = edges - start;
        end
    endtask

    task automatic wait_edges(input int count);
        int stop = edges + count;
        for (int n = 0; n < MAX_SAMPLES && edges < stop; n++)
            #(SAMPLE);
    endtask

    // amp_ok forced low for a glitch a quarter period after a rising clk edge
    task automatic glitch_amp_ok(output int start, output logic during);
        @(posedge clk);
        #(PERIOD / 4.0);
        force dut.amp_ok = 1'b0;
        #(GLITCH / 2.0);
        during = ready;
        #(GLITCH / 2.0);
        force dut.amp_ok = 1'b1;
        release dut.amp_ok;
        start = edges;
    endtask

    function automatic bit on_time(input int cycles, input bit on_edge);
        return cycles == LATENCY || on_edge && cycles == LATENCY + 1;
    endfunction

    // A model that stops short leaves the current check failed.
    int current = STARTUP;

    initial begin
        #(TIMEOUT);
        fail(current, "timed out");
        report();
    end

    //--------------------------------------------------------------------------
    // Sequence
    //--------------------------------------------------------------------------
    bit   on_edge;
    int   start, cycles;
    logic during;

    initial begin
        // power-up with en high and no clock, then start-up
        wait_release(start, on_edge);
        wait_ready(start, cycles);
        if (!on_time(cycles, on_edge))
            fail(STARTUP, $sformatf("ready rose %0d clk cycles after amp_ok", cycles));

        // amp_ok glitch after ready, the count starts again
        current = GLITCH_READY;
        glitch_amp_ok(start, during);
        if (during !== 1'b0)
            fail(GLITCH_READY, $sformatf("ready %b during the glitch", during));
        wait_edges(LATENCY / 2);
        if (ready !== 1'b0)
            fail(GLITCH_READY, "ready rose before a full count");

        // amp_ok glitch while counting
        current = GLITCH_COUNT;
        glitch_amp_ok(start, during);
        if (during !== 1'b0)
            fail(GLITCH_COUNT, $sformatf("ready %b during the glitch", during));
        wait_ready(start, cycles);
        if (cycles != LATENCY)
            fail(GLITCH_COUNT, $sformatf("ready rose %0d clk cycles after the glitch", cycles));

        // en toggled while counting
        current = EN_COUNT;
        glitch_amp_ok(start, during);
        wait_edges(LATENCY / 2);
        en = 1'b0;
        #200.0;
        if (ready !== 1'b0)
            fail(EN_COUNT, "ready high while en is low");
        en = 1'b1;
        wait_release(start, on_edge);
        wait_ready(start, cycles);
        if (!on_time(cycles, on_edge))
            fail(EN_COUNT, $sformatf("ready rose %0d clk cycles after en_int and amp_ok", cycles));

        // clock lost with ready high, then amp_ok falls and returns
        current = LOST_AMP_OK;
        @(negedge clk);
        if (ready !== 1'b1)
            fail(LOST_AMP_OK, "ready low before the clock stopped");
        force dut.clk = 1'b0;
        #200.0;
        force dut.amp_ok = 1'b0;
        #(GLITCH);
        if (ready !== 1'b0)
            fail(LOST_AMP_OK, "ready stayed high after amp_ok fell");
        #200.0;
        force dut.amp_ok = 1'b1;
        #1000.0;
        if (ready !== 1'b0)
            fail(LOST_AMP_OK, "ready high again with no clock");
        start = edges;
        release dut.clk;
        release dut.amp_ok;
        wait_ready(start, cycles);
        if (cycles != LATENCY)
            fail(LOST_AMP_OK, $sformatf("ready rose %0d clk cycles after the clock returned", cycles));

        // clock lost with ready high, then an en pulse
        current = LOST_EN;
        @(negedge clk);
        if (ready !== 1'b1)
            fail(LOST_EN, "ready low before the clock stopped");
        force dut.clk = 1'b0;
        force dut.amp_ok = 1'b1;
        #200.0;
        en = 1'b0;
        #200.0;
        if (ready !== 1'b0)
            fail(LOST_EN, "ready stayed high while en was low");
        en = 1'b1;
        for (int n = 0; n < MAX_EVENTS && dut.en_int !== 1'b1; n++)
            @(dut.en_int);
        #1000.0;
        if (ready !== 1'b0)
            fail(LOST_EN, "ready high after the en pulse with no clock");
        start = edges;
        release dut.clk;
        release dut.amp_ok;
        wait_ready(start, cycles);
        if (cycles < LATENCY)
            fail(LOST_EN, $sformatf("ready rose %0d clk cycles after the clock returned", cycles));

        report();
    end

endmodule
