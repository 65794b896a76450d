// interleaver: self-correcting Johnson ring, odd outputs inverted
module interleaver (
    input  logic       trig,
    input  logic       run,
    output logic [7:0] ph
);
    localparam logic [7:0] ODD = 8'b1010_1010;

    logic [1:0] sync;   // reset release synchroniser, clocked by trig
    logic       rst_n;  // stages' asynchronous reset, active low
    logic [7:0] q;      // Johnson stages: they drive the feedback, step and the PH gates
    logic [7:0] step;   // next state of the ring (named after q, so that the
                        // gate netlist keeps q on the stages' outputs)
    logic       fb;     // stage 0 input: Johnson feedback with self-correction
    logic       all1;   // &q[7:1], held in a flop of its own (lookahead)
    logic       any1;   // |q[7:1], held in a flop of its own (lookahead)
    logic       done;   // the ring has filled once since reset (q[7] was 1)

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

    // Every unit rests in phase B (PH low) from reset. An even unit's PH is
    // its stage and leaves phase B at the stage's first toggle; an odd one's
    // is the stage's inverse, held low until the ring has filled once: its
    // stage's first toggle (0 to 1) moves no PH, and it enters phase A at
    // its second. So the units leave phase B one a trigger, never four at
    // once. done rises a trigger after q[7] does, while every odd stage is
    // 1, so each odd PH gate sees one input move at a time and cannot
    // glitch.
    always_ff @(posedge trig or negedge rst_n) begin
        if (!rst_n) done <= 1'b0;
        else        done <= done | q[7];
    end

    // PH straight from the stages through one gate each: the flops that
    // TRIG clocks are only the ring, its lookahead pair, done and the
    // synchroniser (13), since every flop's clock pin swings on every TRIG
    // and at 1.71 V the units fire at every comparison (a PH flop per stage,
    // 23 flops, cost 0.15 mW of VDDC at ss_cold and the efficiency row
    // there). A PH gate switches only when its stage toggles. Every PH is
    // also gated by run, so that it falls with run (not a synchroniser's
    // clock-to-Q later) and a gate, not the stage's flop, drives PH's 47 fF:
    // the ring's flops keep light loads.
    assign ph = (q ^ ODD) & (~ODD | {8{done}}) & {8{run}};
endmodule
