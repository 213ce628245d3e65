// GROVE model over trim code and temperature at one corner, for tools/model_bench.tcl
`timescale 1ns / 1ps

module model_tb;

    real        supply;
    real        temperature;
    logic [3:0] trim;
    logic       en;
    logic       clk;
    real        vref;
    logic       ok;
    logic       fast;
    logic       follow;

    real  clock_ns;
    real  settle_ns;
    logic clock_running;

    grove_model dut (
        .supply     (supply),
        .temperature(temperature),
        .trim       (trim),
        .en         (en),
        .clk        (clk),
        .vref       (vref),
        .ok         (ok),
        .fast       (fast),
        .follow     (follow)
    );

    initial begin
        clk = 1'b0;
        clock_running = 1'b0;
        wait (clock_ns > 0.0);
        forever begin
            #(clock_ns / 2.0);
            if (clock_running) clk = ~clk;
        end
    end

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic settle;
        #(settle_ns);
    endtask

    real  level [16];
    real  release_ns;
    real  start_ns;
    real  sum_cos;
    real  sum_sin;
    real  sum_mean;
    int   count;
    int   code;
    int   nearest;
    real  celsius;

    initial begin
        if (!$value$plusargs("supply=%f", supply) || !$value$plusargs("clock_ns=%f", clock_ns)
                || !$value$plusargs("settle_ns=%f", settle_ns)) begin
            $display("model_tb: needs +supply, +clock_ns and +settle_ns");
            $finish;
        end
        temperature = dut.TempRef;
        trim = 4'd8;
        en = 1'b0;

        // start with the clock running
        clock_running = 1'b1;
        #(10 * clock_ns);
        en = 1'b1;
        start_ns = $realtime;
        @(negedge fast);
        release_ns = $realtime - start_ns;
        $display("release_us = %0.4f", release_ns / 1e3);
        settle;

        // 200 kHz component and mean over 8 whole periods
        @(posedge clk);
        start_ns = $realtime;
        sum_cos = 0.0;
        sum_sin = 0.0;
        sum_mean = 0.0;
        count = 0;
        while ($realtime - start_ns < 8 * clock_ns - 1.0) begin
            sum_cos = sum_cos + vref * $cos(2.0 * dut.Pi * ($realtime - start_ns) / clock_ns);
            sum_sin = sum_sin + vref * $sin(2.0 * dut.Pi * ($realtime - start_ns) / clock_ns);
            sum_mean = sum_mean + vref;
            count = count + 1;
            #(dut.UpdateNs);
        end
        $display("ripple_uv = %0.6f", 2.0 / count * $sqrt(sum_cos * sum_cos + sum_sin * sum_sin) * 1e6);
        $display("vref_chopped_v = %0.7f", sum_mean / count);

        // static clock from here on, as in the transistor sweeps
        clock_running = 1'b0;
        #(4 * clock_ns);

        for (code = 0; code < 16; code++) begin
            trim = code[3:0];
            settle;
            level[code] = vref;
            $display("code %0d %0.7f", code, vref);
        end

        trim = 4'd8;
        for (celsius = -20.0; celsius < 85.5; celsius = celsius + 5.0) begin
            temperature = celsius;
            settle;
            $display("temp %0.1f %0.7f", celsius, vref);
        end

        // one-point trim at 27 C, then the same sweep
        nearest = 0;
        for (code = 1; code < 16; code++)
            if (magnitude(level[code] - 0.6) < magnitude(level[nearest] - 0.6)) nearest = code;
        $display("trim_code = %0d", nearest);
        trim = nearest[3:0];
        for (celsius = -20.0; celsius < 85.5; celsius = celsius + 5.0) begin
            temperature = celsius;
            settle;
            $display("trimmed %0.1f %0.7f", celsius, vref);
        end

        $display("model_tb done");
        $finish;
    end

endmodule
