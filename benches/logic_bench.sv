`timescale 1ns/1ps
// Self-checking bench of the segment counter around the channel model (model/channel.sv, which
// holds the real rtl/seg_counter.sv as `counter`). The bench drives the line's controls with the
// plan's timing (Line timing) and sets the photocurrent; the model's comparator clocks the
// counter. Five lines:
//   1. 2.5 uA, extended: the first cmp edge comes 16 ns after integration starts (design review
//      D1); it must count (seg 001) and join C1.
//   2. 6 uA, extended: saturation at 4 (seg 110, sel on t4, nothing floating) under further cmp
//      edges, which the bench adds at the counter's cmp input since the model's comparator stays
//      high above t4; then line clears every output to its reset state.
//   3. 60 nA, linear (range 0): the output crosses t1, seg stays 000 and no act rises.
//   4. 21 nA, extended: the t1 crossing comes after hold (2.740 us): no step.
//   5. 2.5 uA, extended, hold raised early (0.940 us, between the first and second edge): the
//      count stays 1.
// Throughout: every change of seg moves one bit along 000 001 011 010 110 (or clears to 000 under
// line), sel is one-hot at every moment and on t4 at a count of 4, and pre_k falls before act_k
// rises and act_k before pre_k rises (never both high). Each failed check is named in the log.
// Prints "checks = N" and "failures = N".
module logic_bench;
    logic line, rst1, rst2, rst3, hold, range;
    logic [2:0] seg;
    logic cmp;

    channel dut (.line(line), .rst1(rst1), .rst2(rst2), .rst3(rst3), .hold(hold), .range(range),
                 .seg(seg), .cmp(cmp));

    wire [4:1] pre = dut.counter.pre, pre_b = dut.counter.pre_b;
    wire [4:1] act = dut.counter.act, act_b = dut.counter.act_b;
    wire [4:1] sel = dut.counter.sel, sel_b = dut.counter.sel_b;

    int checks = 0;
    int failures = 0;
    string case_name = "start";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %t [%s] %s (seg %b pre %b pre_b %b act %b act_b %b sel %b sel_b %b cmp %b)",
                     $realtime, case_name, what, seg, pre, pre_b, act, act_b, sel, sel_b, cmp);
        end
    endtask

    // ---- monitors over every line ----
    // the next code of the count; 110 has none
    function automatic logic [2:0] next_code(input logic [2:0] code);
        case (code)
            3'b000:  next_code = 3'b001;
            3'b001:  next_code = 3'b011;
            3'b011:  next_code = 3'b010;
            3'b010:  next_code = 3'b110;
            default: next_code = 3'bxxx;
        endcase
    endfunction

    logic [2:0] seg_last = 3'b000;
    always @(seg) begin
        if (line === 1'b1)
            check(seg === 3'b000, $sformatf("seg moved %b -> %b while line clears it", seg_last, seg));
        else
            check(!$isunknown(seg) && seg === next_code(seg_last) && $countones(seg ^ seg_last) == 1,
                  $sformatf("seg step %b -> %b is not one bit along 000 001 011 010 110", seg_last, seg));
        seg_last = seg;
    end

    always @(sel or seg) begin
        #0;  // after the delta in which both settle
        if ($realtime > 1) begin   // from the first clear on
            check(!$isunknown(sel) && $onehot(sel), $sformatf("sel %b is not one-hot", sel));
            if (seg === 3'b110)
                check(sel === 4'b1000, $sformatf("sel %b at a count of 4, t4 expected", sel));
        end
    end

    // break before make: act_k rises only after pre_k fell, pre_k only after act_k fell
    for (genvar k = 1; k <= 4; k++) begin : bbm
        always @(posedge act[k]) check(pre[k] === 1'b0, $sformatf("act%0d rose while pre%0d was %b", k, k, pre[k]));
        always @(posedge pre[k]) check(act[k] === 1'b0, $sformatf("pre%0d rose while act%0d was %b", k, k, act[k]));
        always @(pre[k] or act[k])
            if (pre[k] === 1'b1 && act[k] === 1'b1) check(0, $sformatf("pre%0d and act%0d both high", k, k));
    end

    // cmp edges seen since a given moment
    int cmp_edges = 0;
    realtime first_edge = -1.0;
    always @(posedge cmp) begin
        cmp_edges++;
        if (first_edge < 0) first_edge = $realtime;
    end

    // any unknown or floating output of the counter
    function automatic bit outputs_known();
        logic [26:0] v;
        v = {seg, pre, pre_b, act, act_b, sel, sel_b};
        outputs_known = 1'b1;
        for (int i = 0; i < 27; i++)
            if (v[i] !== 1'b0 && v[i] !== 1'b1) outputs_known = 1'b0;
    endfunction

    // ---- the line ----
    // t = 0 of the line: line, rst1, rst2, rst3 rise (hold falls) and the bench sets the current
    // and range while the counter is clear. Times below are from the line's start, in ns.
    realtime t0;
    task automatic line_start(input real i, input logic rng);
        t0 = $realtime;
        line = 1'b1; rst1 = 1'b1; rst2 = 1'b1; rst3 = 1'b1; hold = 1'b0;
        #100;
        range = rng;
        dut.iph = i;
    endtask

    task automatic at(input real t);   // wait until t ns into the line
        if ($realtime < t0 + t) #(t0 + t - $realtime);
    endtask

    // line falls 850, rst2 898, rst1 900 (integration starts), rst3 902, hold 2740 (unless early)
    task automatic integrate(input real t_hold);
        at(850.0); line = 1'b0;
        at(898.0); rst2 = 1'b0;
        at(900.0); rst1 = 1'b0;
        first_edge = -1.0; cmp_edges = 0;
        at(902.0); rst3 = 1'b0;
        fork
            begin at(t_hold); hold = 1'b1; end
        join_none
    endtask

    // read at 2900, next line at 3000
    task automatic wait_read;
        at(2900.0);
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        // defined start: line low, then a rising edge clears the counter (the RTL clears on the
        // edge of line, the kit's dfrtp on its level)
        {line, rst1, rst2, rst3, hold, range} = 6'b000000;
        dut.iph = 0.0;
        #5;

        // 1. D1: 2.5 uA puts t1 16 ns after integration starts
        case_name = "D1 first edge 16 ns in";
        line_start(2.5e-6, 1'b1);
        integrate(2740.0);
        at(960.0);
        $display("D1 line: first cmp edge %.3f ns after integration starts",
                 first_edge < 0 ? -1.0 : first_edge - t0 - 900.0);
        check(first_edge >= t0 + 915.5 && first_edge <= t0 + 916.5,
              $sformatf("first cmp edge at %.3f ns after integration start, 16 expected",
                        first_edge < 0 ? -1.0 : first_edge - t0 - 900.0));
        // just after the first edge, before the second (t2 comes some 48 ns later)
        check(seg === 3'b001, "count 1 after the first edge");
        check(act[1] === 1'b1 && pre[1] === 1'b0, "C1 joined (act1 high, pre1 low) after the first edge");
        check(dut.segment() == 1, "the model has C1 in feedback");
        wait_read;

        // 2. saturation at 4 under further edges, then the clear by line
        case_name = "saturation at 4, 6 uA";
        line_start(6e-6, 1'b1);
        integrate(2740.0);
        at(1500.0);
        check(seg === 3'b110, "count 4 reached at 6 uA");
        check(act === 4'b1111 && pre === 4'b0000, "all four capacitors joined at 4");
        // further edges at the counter's cmp input: five pulses of 4 ns, 20 ns apart
        force dut.counter.cmp = 1'b0;
        #10;
        repeat (5) begin
            force dut.counter.cmp = 1'b1;
            #4 force dut.counter.cmp = 1'b0;
            #16;
            check(seg === 3'b110, "seg stays 110 under a further cmp edge");
            check(sel === 4'b1000, "sel stays on t4 under a further cmp edge");
            check(outputs_known(), "no output unknown or floating at 4");
        end
        release dut.counter.cmp;
        repeat (140) begin   // to the read, every 10 ns
            #10;
            check(seg === 3'b110 && sel === 4'b1000 && outputs_known(),
                  "saturated: seg 110, sel on t4, outputs known");
        end
        wait_read;
        check(seg === 3'b110, "seg 110 at the read");

        case_name = "clear by line after a count of 4";
        line_start(60e-9, 1'b0);   // line rises: the clear
        at(30.0);
        check(seg === 3'b000, "seg cleared to 000");
        check(pre === 4'b1111 && pre_b === 4'b0000, "every capacitor back to precharge (pre high, pre_b low)");
        check(act === 4'b0000 && act_b === 4'b1111, "every capacitor out of feedback (act low, act_b high)");
        check(sel === 4'b0001 && sel_b === 4'b1110, "sel back on t1");
        check(dut.segment() == 0, "the model has no bank capacitor in feedback");

        // 3. range 0: the linear line at 60 nA crosses t1 (1.0 V at the read); no count
        case_name = "range 0 ignores edges, 60 nA linear";
        integrate(2740.0);
        wait_read;
        check(cmp_edges >= 1, $sformatf("the output crossed t1 (%0d cmp edges; vout %.3f V)", cmp_edges, dut.vout));
        check(seg === 3'b000, "seg stays 000 in range 0");
        check(act === 4'b0000, "no act rises in range 0");

        // 4. a crossing after hold: 21 nA puts t1 at 2.805 us
        case_name = "hold stops the count, crossing after 2.740 us";
        line_start(21e-9, 1'b1);
        integrate(2740.0);
        at(2740.0);
        check(cmp_edges == 0 && seg === 3'b000, "no edge before hold");
        wait_read;
        check(cmp_edges >= 1 && first_edge > t0 + 2740.0,
              $sformatf("the t1 crossing came after hold (%0d edges, first at %.3f ns into the line)",
                        cmp_edges, first_edge < 0 ? -1.0 : first_edge - t0));
        check(seg === 3'b000 && act === 4'b0000, "no step after hold");

        // 5. hold raised early in a fast line: 2.5 uA, hold at 0.940 us
        case_name = "hold raised early, 2.5 uA";
        line_start(2.5e-6, 1'b1);
        integrate(940.0);
        at(940.0);
        check(seg === 3'b001, "count 1 when hold rises");
        wait_read;
        check(cmp_edges >= 2, $sformatf("the t2 crossing came under hold (%0d cmp edges)", cmp_edges));
        check(seg === 3'b001, "count stays 1 under hold");
        check(act === 4'b0001, "only C1 joined under hold");

        case_name = "end";
        line_start(0.0, 1'b1);
        at(200.0);
        check(outputs_known() && seg === 3'b000, "cleared at the end");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
