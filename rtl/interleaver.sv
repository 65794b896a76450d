// interleaver: self-correcting Johnson ring, odd outputs inverted
module interleaver (
    input  logic       trig,
    input  logic       run,
    output logic [7:0] ph
);
    localparam logic [7:0] ODD = 8'b1010_1010;

    logic [1:0] sync;   // reset release synchroniser, clocked by trig
    logic       rst_n;  // stages' asynchronous reset, active low
    logic       rst_ph_n; // PH flops' asynchronous reset, active low
    logic [7:0] q;      // Johnson stages: they drive only the feedback and step
    logic [7:0] step;   // next state of the ring (named after q, so that the
                        // gate netlist keeps q on the stages' outputs)
    logic       fb;     // stage 0 input: Johnson feedback with self-correction
    logic       all1;   // &q[7:1], held in a flop of its own (lookahead)
    logic       any1;   // |q[7:1], held in a flop of its own (lookahead)
    logic [7:0] rel;    // stage k has toggled since reset (odd stages used)
    logic [7:0] p;      // PH flops: the ring's next state, odd ones inverted

    always_ff @(posedge trig or negedge run) begin
        if (!run) sync <= 2'b00;
        else      sync <= {sync[0], 1'b1};
    end
    assign rst_n = sync[1];

    // Equals ~q[7] on every legal state; holds q[0] on every illegal one until
    // the register is uniform: fb = q[0] ? ~(&q[7:1]) : ~(|q[7:1]). The
    // two reductions are taken a trigger ahead, from q[6:0] (which become
    // q[7:1]), into flops of their own, so that fb is one inverting mux after
    // a flop: the seven-input AND and OR sat in series with the mux (three
    // gates after a 1 ns clock-to-Q at the kit's slow corner). Held as
    // reductions of q they are 0 at reset, as the ring is.
    always_ff @(posedge trig or negedge rst_n) begin
        if (!rst_n) begin
            all1 <= 1'b0;
            any1 <= 1'b0;
        end else begin
            all1 <= &q[6:0];
            any1 <= |q[6:0];
        end
    end
    assign fb = q[0] ? ~all1 : ~any1;
    assign step = {q[6:0], fb};

    // The ring in reset flops (dfrtp): the kit's set flop (dfstp) rises 0.4 ns
    // later from its clock at the slow corner, which the feedback can't spare.
    always_ff @(posedge trig or negedge rst_n) begin
        if (!rst_n) q <= 8'h00;
        else        q <= step;
    end

    // Every unit rests in phase B (PH low) from reset. An even unit leaves it
    // at its stage's first toggle; an odd one, whose PH is the inverse of its
    // stage, stays low through that toggle and enters phase A at its second:
    // the units leave phase B one a trigger, never four at once.
    always_ff @(posedge trig or negedge rst_n) begin
        if (!rst_n) rel <= 8'h00;
        else        rel <= rel | step;
    end

    // PH from flops of its own (same trig as the ring), so that the ring's
    // flops keep light loads and PH is one clock-to-Q after trig. Their reset
    // is rst_n and run (the same: the synchroniser is cleared while run is
    // low), a net of its own, so that synthesis cannot merge an even PH flop
    // with its stage's flop (same D) and hand PH's load back to the ring;
    // and PH falls with run, not a synchroniser's clock-to-Q later.
    assign rst_ph_n = rst_n & run;
    always_ff @(posedge trig or negedge rst_ph_n) begin
        if (!rst_ph_n) p <= 8'h00;
        else           p <= (step ^ ODD) & (~ODD | rel);
    end
    assign ph = p;
endmodule
