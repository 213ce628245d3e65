// GROVE model: a long ripple record with the clock running (make model-ripple)
`timescale 1ns / 1ps

module ripple_tb;

    real        supply;
    real        temperature;
    logic [3:0] trim;
    logic       en;
    logic       clk;
    real        vref;
    logic       ok;
    logic       fast;
    logic       follow;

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

    real clock_ns;
    real record_ns;
    real start_ns;
    real sum_cos;
    real sum_sin;
    real sum_mean;
    real lowest;
    real highest;
    int  count;
    int  file;

    initial clk = 1'b0;
    always #(clock_ns / 2.0) clk = ~clk;

    initial begin
        if (!$value$plusargs("clock_ns=%f", clock_ns) || !$value$plusargs("record_ns=%f", record_ns)) begin
            $display("ripple_tb: needs +clock_ns and +record_ns");
            $finish;
        end
        file = $fopen("ripple_record.txt", "w");
        supply = dut.SupplyRef;
        temperature = dut.TempRef;
        trim = 4'd8;
        en = 1'b0;
        #(10 * clock_ns);
        en = 1'b1;
        @(negedge fast);
        #(12.0 * dut.TauSlowNs);

        // whole periods from a rising edge
        @(posedge clk);
        start_ns = $realtime;
        sum_cos = 0.0;
        sum_sin = 0.0;
        sum_mean = 0.0;
        lowest = 1e9;
        highest = -1e9;
        count = 0;
        while ($realtime - start_ns < record_ns - 1.0) begin
            $fwrite(file, "%0.1f %0.9f\n", $realtime - start_ns, vref);
            sum_cos = sum_cos + vref * $cos(2.0 * dut.Pi * ($realtime - start_ns) / clock_ns);
            sum_sin = sum_sin + vref * $sin(2.0 * dut.Pi * ($realtime - start_ns) / clock_ns);
            sum_mean = sum_mean + vref;
            if (vref < lowest) lowest = vref;
            if (vref > highest) highest = vref;
            count = count + 1;
            #(dut.UpdateNs);
        end
        $fclose(file);
        $display("periods = %0d", $rtoi(record_ns / clock_ns));
        $display("vref_mean_v = %0.7f", sum_mean / count);
        $display("ripple_uv = %0.6f", 2.0 / count * $sqrt(sum_cos * sum_cos + sum_sin * sum_sin) * 1e6);
        $display("peak_to_peak_uv = %0.6f", (highest - lowest) * 1e6);
        $finish;
    end

endmodule
