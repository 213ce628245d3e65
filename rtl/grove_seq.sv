// Start-up sequencer. After reset it holds fast high for 96 clock cycles,
// which bypasses the output filter while the reference settles, and then
// drops fast for good. follow is high for the first 64 of those cycles, while
// the buffer output copies its input, so the buffer takes over well before the
// bypass ends. Reset is asserted at once while en or ok is low and released on
// a clock edge through a two-flop synchroniser.
module grove_seq (
    input  logic clk,
    input  logic en,
    input  logic ok,
    output logic fast,
    output logic follow
);

    localparam int unsigned FastCycles = 96;

    logic       reset_n;
    logic       sync0;
    logic       sync1;
    logic [6:0] count;
    logic       done;

    assign reset_n = en & ok;

    // reset synchroniser
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sync0 <= 1'b0;
            sync1 <= 1'b0;
        end else begin
            sync0 <= 1'b1;
            sync1 <= sync0;
        end
    end

    // cycle counter, stops once done is set
    always_ff @(posedge clk or negedge sync1) begin
        if (!sync1) begin
            count <= '0;
            done  <= 1'b0;
        end else if (!done) begin
            count <= count + 7'd1;
            done  <= (count == 7'(FastCycles - 1));
        end
    end

    assign fast = ~done;

    // the count stops at 96, so bit 6 stays set once the hand-over is past
    assign follow = ~count[6];

endmodule
