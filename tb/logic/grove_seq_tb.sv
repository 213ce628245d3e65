// Self-checking testbench of grove_seq, alone and inside the model
`timescale 1ns / 1ps

module grove_seq_tb;

    localparam real ClockNs = 5000.0;
    localparam int  FastCycles = 96;
    localparam int  FollowCycles = 64;
    localparam int  SyncEdges = 2;

    int failures = 0;
    int unknown_outputs = 0;

    // sequencer alone, driven directly
    logic clk;
    logic en;
    logic ok;
    logic fast;
    logic follow;

    grove_seq dut (
        .clk   (clk),
        .en    (en),
        .ok    (ok),
        .fast  (fast),
        .follow(follow)
    );

    // the same sequencer inside the model, on its own start-up
    logic       model_clk;
    logic       model_en;
    logic [3:0] model_trim;
    real        model_supply;
    real        model_temperature;
    real        model_vref;
    logic       model_ok;
    logic       model_fast;
    logic       model_follow;

    grove_model model (
        .supply     (model_supply),
        .temperature(model_temperature),
        .trim       (model_trim),
        .en         (model_en),
        .clk        (model_clk),
        .vref       (model_vref),
        .ok         (model_ok),
        .fast       (model_fast),
        .follow     (model_follow)
    );

    // clock, stopped and started by the tests
    logic clock_running;
    int   edges;

    initial begin
        clk = 1'bx;
        clock_running = 1'b0;
        edges = 0;
    end

    always begin
        #(ClockNs / 2.0);
        if (clock_running) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    always @(posedge clk) edges = edges + 1;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL at %0.1f us: %s", $realtime / 1e3, what);
    endtask

    // Edges of the clock from now until fast and follow fall, counted on the
    // edge at which each output is seen low; a limit stops a hung count
    task automatic count_to_done(output int follow_edge, output int fast_edge);
        int start;
        start = edges;
        follow_edge = -1;
        fast_edge = -1;
        while (fast_edge < 0 && edges - start < 4 * FastCycles) begin
            @(posedge clk);
            #1;
            if (follow_edge < 0 && follow === 1'b0) follow_edge = edges - start;
            if (fast_edge < 0 && fast === 1'b0) fast_edge = edges - start;
        end
    endtask

    // Release from reset in the middle of a clock low phase, then check the
    // hand-over and the release edges against the synchroniser and the counts
    task automatic release_and_check(input string name);
        int follow_edge;
        int fast_edge;
        if (fast !== 1'b1 || follow !== 1'b1)
            fail($sformatf("%s: fast %b, follow %b while in reset", name, fast, follow));
        en = 1'b1;
        ok = 1'b1;
        count_to_done(follow_edge, fast_edge);
        if (follow_edge != SyncEdges + FollowCycles)
            fail($sformatf("%s: follow fell on edge %0d after release, not %0d", name, follow_edge, SyncEdges + FollowCycles));
        if (fast_edge != SyncEdges + FastCycles)
            fail($sformatf("%s: fast fell on edge %0d after release, not %0d", name, fast_edge, SyncEdges + FastCycles));
    endtask

    // to the middle of the next low phase
    task automatic to_low_phase;
        @(negedge clk);
        #(ClockNs / 4.0);
    endtask

    task automatic hold_done(input string name, input int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #1;
            if (fast !== 1'b0 || follow !== 1'b0)
                fail($sformatf("%s: fast %b, follow %b after done", name, fast, follow));
        end
    endtask

    // Reset from en or ok after a given number of edges from release; fast
    // and follow must rise at once, with no clock edge
    task automatic reset_at(input string name, input bit by_ok, input int after_edges, input real low_ns);
        to_low_phase;
        en = 1'b0;
        ok = 1'b0;
        #(ClockNs);
        to_low_phase;
        en = 1'b1;
        ok = 1'b1;
        repeat (after_edges) @(posedge clk);
        #(ClockNs / 4.0);
        if (by_ok) ok = 1'b0;
        else en = 1'b0;
        #1;
        if (fast !== 1'b1 || follow !== 1'b1)
            fail($sformatf("%s after %0d edges: fast %b, follow %b 1 ns into reset", name, after_edges, fast, follow));
        #(low_ns - 1.0);
        if (fast !== 1'b1 || follow !== 1'b1)
            fail($sformatf("%s after %0d edges: fast %b, follow %b at the end of reset", name, after_edges, fast, follow));

        // restart from the short drop
        ok = 1'b0;
        en = 1'b0;
        release_and_check($sformatf("%s after %0d edges, restart", name, after_edges));
    endtask

    // watch for unknown outputs once the reset test has applied reset
    logic watching;
    initial watching = 1'b0;

    always @(negedge clk or posedge clk) begin
        if (watching) begin
            if (fast !== 1'b0 && fast !== 1'b1) unknown_outputs = unknown_outputs + 1;
            if (follow !== 1'b0 && follow !== 1'b1) unknown_outputs = unknown_outputs + 1;
            if (model_ok !== 1'b0 && model_ok !== 1'b1) unknown_outputs = unknown_outputs + 1;
            if (model_fast !== 1'b0 && model_fast !== 1'b1) unknown_outputs = unknown_outputs + 1;
            if (model_follow !== 1'b0 && model_follow !== 1'b1) unknown_outputs = unknown_outputs + 1;
            if (model_vref != model_vref) unknown_outputs = unknown_outputs + 1;
        end
    end

    assign model_clk = clk;

    real start_ns;
    real final_level;
    int  model_follow_edge;
    int  model_fast_edge;
    int  start_edge;

    initial begin
        // reset test: every input unknown, then reset by en low alone
        en = 1'bx;
        ok = 1'bx;
        model_en = 1'bx;
        model_trim = 4'bx;
        model_supply = 0.0;
        model_temperature = 27.0;
        #(ClockNs);
        en = 1'b0;
        model_en = 1'b0;
        #1;
        watching = 1'b1;
        if (fast !== 1'b1 || follow !== 1'b1) begin
            unknown_outputs = unknown_outputs + 1;
            $display("reset: fast %b, follow %b with en low and ok unknown", fast, follow);
        end
        clk = 1'b0;
        clock_running = 1'b1;
        ok = 1'b0;
        model_trim = 4'd8;
        if (!$value$plusargs("supply=%f", model_supply)) model_supply = model.SupplyRef;
        repeat (4) @(posedge clk);

        // normal start
        to_low_phase;
        release_and_check("start");
        hold_done("start", 200);

        // asynchronous reset at any count, then a restart after a short drop
        for (int after = 0; after <= 110; after++) begin
            reset_at("en low", 1'b0, after, 0.3 * ClockNs);
            reset_at("ok low", 1'b1, after, 0.3 * ClockNs);
        end

        // drops far shorter than a clock cycle, in either phase of the clock
        to_low_phase;
        en = 1'b0;
        #50;
        en = 1'b1;
        ok = 1'b1;
        #1;
        if (fast !== 1'b1) fail("a 50 ns drop of en did not reset");
        en = 1'b0;
        release_and_check("after a 50 ns drop of en");
        @(posedge clk);
        #(ClockNs * 0.1);
        ok = 1'b0;
        #20;
        ok = 1'b1;
        #1;
        if (fast !== 1'b1) fail("a 20 ns drop of ok in the high phase did not reset");
        ok = 1'b0;
        release_and_check("after a 20 ns drop of ok");

        // clock stopped while counting: no count is lost or added
        to_low_phase;
        en = 1'b0;
        #(ClockNs);
        en = 1'b1;
        start_edge = edges;
        repeat (40) @(posedge clk);
        #(ClockNs / 4.0);
        clock_running = 1'b0;
        #(50 * ClockNs);
        if (fast !== 1'b1 || follow !== 1'b1) fail("the outputs moved while the clock was stopped at 40 edges");
        clock_running = 1'b1;
        while (fast === 1'b1 && edges - start_edge < 4 * FastCycles) begin
            @(posedge clk);
            #1;
        end
        if (edges - start_edge != SyncEdges + FastCycles)
            fail($sformatf("clock stopped while counting: fast fell on edge %0d, not %0d", edges - start_edge, SyncEdges + FastCycles));

        // clock stopped in reset: no release without edges, then a normal count
        to_low_phase;
        en = 1'b0;
        #1;
        clock_running = 1'b0;
        #(ClockNs);
        en = 1'b1;
        #(200 * ClockNs);
        if (fast !== 1'b1 || follow !== 1'b1) fail("released without a clock edge");
        clock_running = 1'b1;
        start_edge = edges;
        while (fast === 1'b1 && edges - start_edge < 4 * FastCycles) begin
            @(posedge clk);
            #1;
        end
        if (edges - start_edge != SyncEdges + FastCycles)
            fail($sformatf("clock started after reset: fast fell on edge %0d, not %0d", edges - start_edge, SyncEdges + FastCycles));

        // clock stopped once done: the outputs stay low
        clock_running = 1'b0;
        #(100 * ClockNs);
        if (fast !== 1'b0 || follow !== 1'b0) fail("the outputs moved while the clock was stopped after done");
        clock_running = 1'b1;
        hold_done("clock restarted after done", 20);

        // the model: ok after its start-up delay, the same counts from there,
        // and the output settled once the bypass ends
        to_low_phase;
        model_en = 1'b1;
        start_ns = $realtime;
        @(posedge model_ok);
        if ($realtime - start_ns < model.StartDelayNs - 1.0 || $realtime - start_ns > model.StartDelayNs + 1.0)
            fail($sformatf("model: ok rose %0.1f us after en", ($realtime - start_ns) / 1e3));
        start_edge = edges;
        model_follow_edge = -1;
        model_fast_edge = -1;
        while (model_fast_edge < 0 && edges - start_edge < 4 * FastCycles) begin
            @(posedge clk);
            #1;
            if (model_follow_edge < 0 && model_follow === 1'b0) model_follow_edge = edges - start_edge;
            if (model_fast_edge < 0 && model_fast === 1'b0) model_fast_edge = edges - start_edge;
        end
        if (model_follow_edge != SyncEdges + FollowCycles || model_fast_edge != SyncEdges + FastCycles)
            fail($sformatf("model: follow and fast fell on edges %0d and %0d", model_follow_edge, model_fast_edge));
        final_level = model.target(model_temperature, model_supply, model_trim);
        if (model_vref < 0.995 * final_level || model_vref > 1.005 * final_level)
            fail($sformatf("model: vref %0.6f V at the end of the bypass, final %0.6f V", model_vref, final_level));

        // model reset by en and restart
        to_low_phase;
        model_en = 1'b0;
        #1;
        if (model_ok !== 1'b0 || model_fast !== 1'b1 || model_follow !== 1'b1)
            fail("model: en low did not reset ok, fast and follow");
        #(0.3 * ClockNs);
        model_en = 1'b1;
        #(model.StartDelayNs / 2.0);
        if (model_ok !== 1'b0) fail("model: ok rose early after the restart");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
