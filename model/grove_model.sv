// Real-number model of the GROVE reference. The output settles towards the
// 27 C level of the trim code, moved by a quadratic in temperature and a
// linear supply term, through the filter's bypass time constant while fast is
// high and its own after, and carries the 200 kHz chopping ripple while the
// clock runs. The sequencer is rtl/grove_seq.sv itself, and ok is
// behavioural, rising a fixed delay after en. The corner's parameters are in
// the generated grove_model_params.svh.
`timescale 1ns / 1ps

module grove_model (
    input  real        supply,
    input  real        temperature,
    input  logic [3:0] trim,
    input  logic       en,
    input  logic       clk,
    output real        vref,
    output logic       ok,
    output logic       fast,
    output logic       follow
);

    `include "grove_model_params.svh"

    // 100 steps a chopping period while the clock runs, coarser while it is
    // held; the exponential step is exact for any step length
    localparam real UpdateNs = 50.0;
    localparam real HeldUpdateNs = 1000.0;
    localparam real Pi = 3.14159265358979;

    real  settled;
    real  ripple;
    real  last_rise_ns;
    real  period_ns;
    logic chopping;

    // start-up: ok rises a fixed delay after en and falls with it
    // Each edge of en starts a new token, so a timer left over from an
    // earlier pulse of en can never raise ok.
    int unsigned start_token;

    initial begin
        ok = 1'b0;
        start_token = 0;
    end

    task automatic start_timer(input int unsigned token);
        #(StartDelayNs);
        if (token == start_token) ok = 1'b1;
    endtask

    always @(en) begin
        start_token = start_token + 1;
        ok = 1'b0;
        if (en === 1'b1) begin
            fork
                start_timer(start_token);
            join_none
        end
    end

    grove_seq sequencer (
        .clk   (clk),
        .en    (en),
        .ok    (ok),
        .fast  (fast),
        .follow(follow)
    );

    // output target
    function automatic real target(input real celsius, input real volts, input logic [3:0] code);
        real offset;
        offset = celsius - TempRef;
        return VrefMid * trim_ratio(code) * (1.0 + Slope * offset + Curvature * offset * offset)
             + SupplyGain * (volts - SupplyRef);
    endfunction

    // chopping: period from the last two rising edges, off once the clock stops
    initial begin
        last_rise_ns = -1.0;
        period_ns = 0.0;
        chopping = 1'b0;
    end

    always @(posedge clk) begin
        if (last_rise_ns >= 0.0) period_ns = $realtime - last_rise_ns;
        last_rise_ns = $realtime;
    end

    // settling, one exact exponential step at a time
    initial begin
        settled = 0.0;
        ripple = 0.0;
        vref = 0.0;
        forever begin
            real goal;
            real tau;
            real step;
            step = chopping ? UpdateNs : HeldUpdateNs;
            #(step);
            goal = (en === 1'b1 && ok === 1'b1) ? target(temperature, supply, trim) : 0.0;
            tau = (fast === 1'b1 || ok !== 1'b1) ? TauFastNs : TauSlowNs;
            settled = settled + (goal - settled) * (1.0 - $exp(-step / tau));
            chopping = period_ns > 0.0 && ($realtime - last_rise_ns) < 2.0 * period_ns;
            if (chopping && ok === 1'b1)
                ripple = RippleAmplitude * $cos(2.0 * Pi * ($realtime - last_rise_ns) / period_ns + RipplePhase);
            else
                ripple = 0.0;
            vref = settled + ripple;
        end
    end

endmodule
