`timescale 1ns/1ps
// Reset test of the segment counter (rtl/seg_counter.sv, kit cells in Icarus).
// From power-up, every input and flip-flop unknown, line is asserted as the sequencer does at
// power-up, and later a line is cleared in mid-count. While line holds the counter clear, every
// output (seg, pre, pre_b, act, act_b, sel, sel_b) must be known: each unknown or floating bit
// at each sampled moment counts. Prints "unknowns = N".
module logic_reset;
    logic cmp, line, hold, range;
    logic [2:0] seg;
    logic [4:1] pre, pre_b, act, act_b, sel, sel_b;

    seg_counter dut (.cmp(cmp), .line(line), .hold(hold), .range(range), .seg(seg),
                     .pre(pre), .pre_b(pre_b), .act(act), .act_b(act_b),
                     .sel(sel), .sel_b(sel_b));

    int unknowns = 0;
    int samples = 0;
    int bits = 0;

    // every output bit, unknown (x) or floating (z)
    task automatic sample(input string when);
        logic [26:0] outputs;
        int n;
        outputs = {seg, pre, pre_b, act, act_b, sel, sel_b};
        n = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i])) n++;
        if (n > 0)
            $display("%t, %s: %0d unknown output bits: seg %b pre %b pre_b %b act %b act_b %b sel %b sel_b %b",
                     $realtime, when, n, seg, pre, pre_b, act, act_b, sel, sel_b);
        unknowns += n;
        samples++;
        bits += $bits(outputs);
    endtask

    // samples every 10 ns over a window while line is high
    task automatic sample_window(input realtime length, input string when);
        repeat (int'(length / 10.0)) begin
            #10;
            sample(when);
        end
    endtask

    // one rising edge of cmp, 4 ns wide (the comparator's pulse)
    task automatic cmp_edge;
        cmp = 1'b1;
        #4 cmp = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        // power-up: every input unknown; the flip-flops start unknown in simulation
        {cmp, line, hold, range} = 4'bxxxx;
        #20;
        // the sequencer asserts line while the other inputs are still unknown
        line = 1'b1;
        #30;
        sample_window(200, "power-up, line high, cmp hold range unknown");
        // cmp may move during the clear: its edges must not upset the cleared outputs
        cmp_edge;
        #16 cmp_edge;
        sample_window(100, "power-up, cmp edges under line");
        // the inputs become defined, line still high (reset phase of the first line)
        cmp = 1'b0; hold = 1'b0; range = 1'b1;
        sample_window(500, "power-up, inputs defined, line high");

        // a line from here (Line timing): line falls 0.850 us into it, integration starts
        // at 0.900 us; two cmp edges leave the count at 2 (011)
        line = 1'b0;
        #66 cmp_edge;
        #36 cmp_edge;
        #100;
        if (seg !== 3'b011)
            $display("note: count before the clear is %b, 011 expected", seg);
        // line rises in mid-count: cleared by line, and sampled through the reset
        line = 1'b1;
        #30;
        sample_window(300, "line in mid-count");
        // an edge of cmp during the reset (ref back on t1 while out still high)
        cmp_edge;
        sample_window(400, "cmp edge under line after mid-count");

        $display("reset test: %0d output bits at %0d moments", bits, samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end
endmodule
