// Segment counter of the extended range.
// Counts rising edges of cmp while range is high and hold is low, saturates at 4, and is
// cleared asynchronously while line is high. The count moves one bit a step
// (000, 001, 011, 010, 110), and seg carries that code. Every bank control leaves
// through a break-before-make pair so that the precharge and active switches of one
// capacitor are never on together.
module seg_counter (
    input  logic       cmp,
    input  logic       line,
    input  logic       hold,
    input  logic       range,
    output logic [2:0] seg,
    output logic [4:1] pre,
    output logic [4:1] pre_b,
    output logic [4:1] act,
    output logic [4:1] act_b,
    output logic [4:1] sel,
    output logic [4:1] sel_b
);

    logic [2:0] count;
    logic [2:0] step;
    logic [2:0] toggle;
    logic [2:0] next;
    logic       enable;

    // the bit that moves out of each code; none moves out of 110
    assign step[0] = ~count[2] & ~(count[1] ^ count[0]);
    assign step[1] = ~count[2] & ~count[1] & count[0];
    assign step[2] = ~count[2] & count[1] & ~count[0];

    // hold reaches only the D path: a bit whose step is low sees a constant D while
    // hold moves, so a cmp edge that meets a hold edge stores the old or the new count
    (* keep *) sky130_fd_sc_hd__and2b_1 enable_gate (.A_N(hold), .B(range), .X(enable));
    for (genvar i = 0; i < 3; i++) begin : bit_path
        (* keep *) sky130_fd_sc_hd__and2_1 step_gate   (.A(step[i]), .B(enable), .X(toggle[i]));
        (* keep *) sky130_fd_sc_hd__xor2_1 toggle_gate (.A(count[i]), .B(toggle[i]), .X(next[i]));
    end

    always_ff @(posedge cmp or posedge line) begin
        if (line)
            count <= 3'b000;
        else
            count <= next;
    end

    assign seg = count;

    // reference tap: t4 stays selected at the top count so ref never floats
    logic [4:1] tap;
    assign tap[1] = (count == 3'b000);
    assign tap[2] = (count == 3'b001);
    assign tap[3] = (count == 3'b011);
    assign tap[4] = count[1] & ~count[0];

    // capacitor k is in feedback once the count has reached k
    logic [4:1] reached;
    assign reached[1] = |count;
    assign reached[2] = count[1];
    assign reached[3] = count[1] & ~count[0];
    assign reached[4] = count[2];

    for (genvar k = 1; k <= 4; k++) begin : slice
        logic pre_node, act_node;
        logic pre_mid, act_mid;
        logic pre_late, act_late;

        // cross-coupled nor pair: each side waits for the other's delayed fall
        assign act_node = ~(~reached[k] | pre_late);
        assign pre_node = ~(reached[k] | act_late);

        // two delay cells a side: one left a 0.45 ns gap at ff_hot
        (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 pre_hold_a (.A(pre_node), .X(pre_mid));
        (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 pre_hold_b (.A(pre_mid), .X(pre_late));
        (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 act_hold_a (.A(act_node), .X(act_mid));
        (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 act_hold_b (.A(act_mid), .X(act_late));

        // drivers: the true and the complement leave the same node
        (* keep *) sky130_fd_sc_hd__buf_4 pre_drive     (.A(pre_node), .X(pre[k]));
        (* keep *) sky130_fd_sc_hd__buf_4 act_drive     (.A(act_node), .X(act[k]));
        // complements drive the bank's pfet gates: C4's take about 0.44 pF, over inv_4's
        // 0.27 pF limit at the slow corner, so slice 4 has inv_12 (0.67 pF)
        if (k == 4) begin : wide
            (* keep *) sky130_fd_sc_hd__inv_12 pre_b_drive (.A(pre_node), .Y(pre_b[k]));
            (* keep *) sky130_fd_sc_hd__inv_12 act_b_drive (.A(act_node), .Y(act_b[k]));
        end else begin : narrow
            (* keep *) sky130_fd_sc_hd__inv_4 pre_b_drive  (.A(pre_node), .Y(pre_b[k]));
            (* keep *) sky130_fd_sc_hd__inv_4 act_b_drive  (.A(act_node), .Y(act_b[k]));
        end
        (* keep *) sky130_fd_sc_hd__buf_2 sel_drive     (.A(tap[k]), .X(sel[k]));
        (* keep *) sky130_fd_sc_hd__inv_2 sel_b_drive   (.A(tap[k]), .Y(sel_b[k]));
    end

endmodule
