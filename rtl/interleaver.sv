// interleaver: the dogtrot phase sequencer.
//
// An 8-stage Johnson shift register clocked by trig's rising edge. From reset
// (all stages zero) each trigger toggles exactly one stage: stage k toggles at
// triggers k+1, k+9, ... of a 16-state ring. Unit k follows ph[k] = q[k] ^ (k odd),
// so after reset ph = 8'b1010_1010 and each trigger fires the next unit.
//
// Self-correction. In the legal ring, stage 0 changes only when all eight
// stages are equal (all zero: it sets; all one: it clears) and otherwise keeps
// its value, which is what the plain feedback ~q[7] gives on every legal state.
// Written that way, stage 0 holds its value in any illegal state while the shift
// copies it upwards, so q[7:1] becomes equal to q[0] and the register reaches
// 8'h00 or 8'hFF (both legal) within 7 triggers; exhaustive simulation from all
// 256 states gives at most 6 (tests/logic/interleaver_tb.sv).
//
// Reset. While run is low the two-flop synchroniser and the stages are cleared
// asynchronously. After run rises, the synchroniser releases the stages' reset on
// the second trig edge, so the first toggle comes on the third trig edge, always
// a whole trig period after the release (no recovery race).
module interleaver (
    input  logic       trig,
    input  logic       run,
    output logic [7:0] ph
);
    logic [1:0] sync;   // reset release synchroniser, clocked by trig
    logic       rst_n;  // stages' asynchronous reset, active low
    logic [7:0] q;      // Johnson stages
    logic       fb;     // stage 0 input: Johnson feedback with self-correction

    always_ff @(posedge trig or negedge run) begin
        if (!run) sync <= 2'b00;
        else      sync <= {sync[0], 1'b1};
    end
    assign rst_n = sync[1];

    // Equals ~q[7] on every legal state; holds q[0] on every illegal one until
    // the register is uniform.
    assign fb = q[0] ? ~(&q[7:1]) : ~(|q[7:1]);

    always_ff @(posedge trig or negedge rst_n) begin
        if (!rst_n) q <= 8'h00;
        else        q <= {q[6:0], fb};
    end

    assign ph = q ^ 8'b1010_1010;  // odd outputs inverted
endmodule
