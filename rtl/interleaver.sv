// interleaver: self-correcting Johnson ring, odd outputs inverted
module interleaver (
    input  logic       trig,
    input  logic       run,
    output logic [7:0] ph
);
    localparam logic [7:0] ODD = 8'b1010_1010;

    logic [1:0] sync;   // reset release synchroniser, clocked by trig
    logic       rst_n;  // stages' asynchronous reset, active low
    logic [7:0] q;      // Johnson stages: they drive only the feedback and d
    logic [7:0] d;      // next state of the ring
    logic       fb;     // stage 0 input: Johnson feedback with self-correction
    logic [7:0] rel;    // stage k has toggled since reset (odd stages used)
    logic [7:0] qn;     // the ring as its flops hold it: inverted
    logic [7:0] p;      // PH flops: the ring's next state, odd ones inverted

    always_ff @(posedge trig or negedge run) begin
        if (!run) sync <= 2'b00;
        else      sync <= {sync[0], 1'b1};
    end
    assign rst_n = sync[1];

    // Equals ~q[7] on every legal state; holds q[0] on every illegal one until
    // the register is uniform.
    assign fb = q[0] ? ~(&q[7:1]) : ~(|q[7:1]);
    assign d  = {q[6:0], fb};

    // The ring's flops hold it inverted and are set at reset (q = 0): an even
    // stage then differs from its PH flop (same D, same reset otherwise), so
    // that synthesis cannot merge the two and hand PH's load back to the ring.
    always_ff @(posedge trig or negedge rst_n) begin
        if (!rst_n) qn <= 8'hff;
        else        qn <= ~d;
    end
    assign q = ~qn;

    // Every unit rests in phase B (PH low) from reset. An even unit leaves it
    // at its stage's first toggle; an odd one, whose PH is the inverse of its
    // stage, stays low through that toggle and enters phase A at its second:
    // the units leave phase B one a trigger, never four at once.
    always_ff @(posedge trig or negedge rst_n) begin
        if (!rst_n) rel <= 8'h00;
        else        rel <= rel | d;
    end

    // PH from flops of its own (same D and trig as the ring), so that the
    // ring's flops keep light loads and PH is one clock-to-Q after trig.
    always_ff @(posedge trig or negedge rst_n) begin
        if (!rst_n) p <= 8'h00;
        else        p <= (d ^ ODD) & (~ODD | rel);
    end
    assign ph = p;
endmodule
