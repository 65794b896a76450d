// interleaver: self-correcting Johnson ring, odd outputs inverted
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
