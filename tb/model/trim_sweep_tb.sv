// GROVE model: every trim code over -20 to 85 C at one corner (make model-trim-sweep)
`timescale 1ns / 1ps

module trim_sweep_tb;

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
    real settle_ns;
    real level;
    real lowest;
    real highest;
    real total;
    real at_27;
    real celsius;
    int  points;

    initial begin
        if (!$value$plusargs("clock_ns=%f", clock_ns)) begin
            $display("trim_sweep_tb: needs +clock_ns");
            $finish;
        end
        supply = dut.SupplyRef;
        temperature = dut.TempRef;
        settle_ns = 12.0 * dut.TauSlowNs;
        trim = 4'd8;
        en = 1'b0;
        clk = 1'b0;

        // start, then hold the clock once the bypass has ended
        #(clock_ns);
        en = 1'b1;
        while (fast !== 1'b0 || ok !== 1'b1) begin
            #(clock_ns / 2.0) clk = ~clk;
        end
        clk = 1'b0;

        $display("code  vref_27C_V  box_tc_ppm  min_V  max_V");
        for (int code = 0; code < 16; code++) begin
            trim = code[3:0];
            lowest = 1e9;
            highest = -1e9;
            total = 0.0;
            points = 0;
            temperature = dut.TempRef;
            #(settle_ns);
            at_27 = vref;
            for (celsius = -20.0; celsius < 85.5; celsius = celsius + 5.0) begin
                temperature = celsius;
                #(settle_ns);
                level = vref;
                $display("point %0d %0.1f %0.7f", code, celsius, level);
                if (level < lowest) lowest = level;
                if (level > highest) highest = level;
                total = total + level;
                points = points + 1;
            end
            $display("%4d  %0.6f  %0.3f  %0.6f  %0.6f", code, at_27,
                     (highest - lowest) / (total / points * 105.0) * 1e6, lowest, highest);
        end
        $finish;
    end

endmodule
