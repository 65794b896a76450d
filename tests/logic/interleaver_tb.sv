// interleaver bench: sequence, self-correction and reset, RTL or gates
`timescale 1ns / 1ps
module interleaver_tb;
    localparam real T = 20.0;  // trig period, ns: the unit-delay gate models need room
    logic       trig = 1'b0;
    logic       run;               // x at power-up, low from 1 ns
    wire  [7:0] ph;
    int         failures = 0;
    int         unknown_outputs = 0;
    int         worst_steps = 0;

    interleaver dut (.trig(trig), .run(run), .ph(ph));

    // Reference model: the legal Johnson ring (shift up, ~q[7] into stage 0).
    function automatic logic [7:0] ring_next(input logic [7:0] s);
        return {s[6:0], ~s[7]};
    endfunction
    function automatic bit is_legal(input logic [7:0] s);
        logic [7:0] r = 8'h00;
        for (int i = 0; i < 16; i++) begin
            if (s === r) return 1;
            r = ring_next(r);
        end
        return 0;
    endfunction
    function automatic int toggled(input logic [7:0] a, input logic [7:0] b);
        int c = 0;
        for (int i = 0; i < 8; i++) if (a[i] !== b[i]) c++;
        return c;
    endfunction
    function automatic logic [7:0] state_of(input logic [7:0] p);
        return p ^ 8'b1010_1010;
    endfunction
    // PH of ring state s: odd outputs inverted, but an odd output stays low
    // (phase B) until its stage has toggled once since reset (released).
    function automatic logic [7:0] ph_of(input logic [7:0] s, input logic [7:0] released);
        return (s ^ 8'b1010_1010) & (8'b0101_0101 | released);
    endfunction

    // Any x or z on ph is counted, checked on every change of ph or trig.
    always @(ph or trig) begin
        #0.001;
        if (run !== 1'bx && ^ph === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs < 5) $display("%t unknown ph = %b", $time, ph);
        end
    end

    task automatic edge_();
        #(T / 2) trig = 1'b1;
        #(T / 2) trig = 1'b0;
    endtask

    task automatic fail(input string what);
        failures++;
        if (failures < 20) $display("%t FAIL %s (ph = %b)", $time, what, ph);
    endtask

    // Put ring state s into the eight stage flops, every stage released. RTL:
    // force and release the ring and the release flags (they keep the
    // value), then clock once, so that the PH flops take the state's next.
    // The feedback's lookahead flops (all1, any1) take the state's reductions.
    // Gates: force the ring flops' output nets
    // and the release flags' nets, clock, release. Either way the edge is
    // the first trigger from s, and the task returns 1.
    logic [7:0] ld;  // the state being loaded (static: force needs it)
    task load_state(input logic [7:0] s, output int used);
        ld = s;
`ifdef GATES
        force dut.q[0] = ld[0];
        force dut.q[1] = ld[1];
        force dut.q[2] = ld[2];
        force dut.q[3] = ld[3];
        force dut.q[4] = ld[4];
        force dut.q[5] = ld[5];
        force dut.q[6] = ld[6];
        force dut.q[7] = ld[7];
        force dut.all1 = &ld[7:1];
        force dut.any1 = |ld[7:1];
        force dut.done = 1'b1;
        edge_();
        release dut.q[0]; release dut.q[1]; release dut.q[2]; release dut.q[3];
        release dut.q[4]; release dut.q[5]; release dut.q[6]; release dut.q[7];
        release dut.all1; release dut.any1;
        release dut.done;
        #1;
`else
        force dut.q = ld;
        force dut.all1 = &ld[7:1];
        force dut.any1 = |ld[7:1];
        force dut.done = 1'b1;
        #1;
        release dut.q;
        release dut.all1;
        release dut.any1;
        release dut.done;
        #1;
        edge_();
        #1;
`endif
        used = 1;
    endtask

    logic [7:0] m, prev, s, rel_m, exp_ph;
    int used, n, nt;

    initial begin
        // 1. reset: run low from 1 ns, trig toggling while held in reset.
        #1 run = 1'b0;
        #4;
        if (ph !== 8'h00) fail("ph not all low (phase B) while run is low");
        repeat (3) begin
            edge_();
            if (ph !== 8'h00) fail("ph moved while run is low");
        end
        #3 run = 1'b1;
        #3;
        // Two edges to release the synchroniser: ph must not move.
        repeat (2) begin
            edge_();
            if (ph !== 8'h00) fail("ph moved during the reset release");
        end

        // 2. sequence against the reference model: from reset, each trigger
        //    toggles exactly one output, except the first toggle of each odd
        //    stage (triggers 2, 4, 6 and 8), which releases it and toggles none.
        m = 8'h00;
        rel_m = 8'h00;
        for (int t = 1; t <= 48; t++) begin
            prev = ph;
            edge_();
            exp_ph = ph_of(ring_next(m), rel_m);
            rel_m = rel_m | (ring_next(m) ^ m);
            m = ring_next(m);
            nt = (t <= 8 && t % 2 == 0) ? 0 : 1;
            if (ph !== exp_ph) fail($sformatf("trigger %0d: expected ph %b", t, exp_ph));
            if (toggled(ph, prev) != nt) fail($sformatf("trigger %0d: %0d outputs toggled from %b, expected %0d", t, toggled(ph, prev), prev, nt));
        end
        if (rel_m !== 8'hff) fail("reference: not every stage released after 48 triggers");

        // 3. self-correction from all 256 start states.
        for (int k = 0; k < 256; k++) begin
            s = k[7:0];
            load_state(s, used);
            n = used;
            while (!is_legal(state_of(ph)) && n < 8) begin
                edge_();
                n++;
            end
            if (!is_legal(state_of(ph))) fail($sformatf("start %b: not legal after 8 triggers", s));
            else begin
                if (n > worst_steps) worst_steps = n;
                m = state_of(ph);
                for (int t = 0; t < 16; t++) begin
                    prev = ph;
                    edge_();
                    m = ring_next(m);
                    if (ph !== (m ^ 8'b1010_1010) || toggled(ph, prev) != 1) begin
                        fail($sformatf("start %b: left the legal ring", s));
                        break;
                    end
                end
            end
        end

        // 4. run low in mid-sequence: asynchronous reset, then a clean restart.
        repeat (5) edge_();
        #2 run = 1'b0;
        #3;  // within 3 ns (two unit delays in the gate models)
        if (ph !== 8'h00) fail("run low did not reset ph at once");
        #2 run = 1'b1;
        repeat (2) begin
            edge_();
            if (ph !== 8'h00) fail("ph moved during the second reset release");
        end
        edge_();
        if (ph !== 8'b0000_0001) fail("first trigger after restart did not toggle ph[0]");
        edge_();
        if (ph !== 8'b0000_0001) fail("second trigger after restart moved ph (stage 1's release)");
        edge_();
        if (ph !== 8'b0000_0101) fail("third trigger after restart did not toggle ph[2]");

        $display("worst_correction_triggers = %0d", worst_steps);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule
