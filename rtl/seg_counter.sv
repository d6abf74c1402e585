// Segment counter of the extended range.
// Counts rising edges of cmp while range is high, saturates at 4, and is
// cleared asynchronously while line is high. Every bank control leaves
// through a break-before-make pair so that the precharge and active switches
// of one capacitor are never on together.
module seg_counter (
    input  logic       cmp,
    input  logic       line,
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

    always_ff @(posedge cmp or posedge line) begin
        if (line)
            count <= 3'd0;
        else if (range && count != 3'd4)
            count <= count + 3'd1;
    end

    assign seg = count;

    // reference tap: t4 stays selected at the top count so ref never floats
    logic [4:1] tap;
    assign tap[1] = (count == 3'd0);
    assign tap[2] = (count == 3'd1);
    assign tap[3] = (count == 3'd2);
    assign tap[4] = (count >= 3'd3);

    for (genvar k = 1; k <= 4; k++) begin : slice
        logic enable;
        logic pre_node, act_node;
        logic pre_mid, act_mid;
        logic pre_late, act_late;

        assign enable = (count >= 3'(k));

        // cross-coupled nor pair: each side waits for the other's delayed fall
        assign act_node = ~(~enable | pre_late);
        assign pre_node = ~(enable | act_late);

        // two delay cells a side: one left a 0.45 ns gap at ff_hot
        (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 pre_hold_a (.A(pre_node), .X(pre_mid));
        (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 pre_hold_b (.A(pre_mid), .X(pre_late));
        (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 act_hold_a (.A(act_node), .X(act_mid));
        (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 act_hold_b (.A(act_mid), .X(act_late));

        // drivers: the true and the complement leave the same node
        (* keep *) sky130_fd_sc_hd__buf_4 pre_drive     (.A(pre_node), .X(pre[k]));
        (* keep *) sky130_fd_sc_hd__inv_4 pre_b_drive   (.A(pre_node), .Y(pre_b[k]));
        (* keep *) sky130_fd_sc_hd__buf_4 act_drive     (.A(act_node), .X(act[k]));
        (* keep *) sky130_fd_sc_hd__inv_4 act_b_drive   (.A(act_node), .Y(act_b[k]));
        (* keep *) sky130_fd_sc_hd__buf_2 sel_drive     (.A(tap[k]), .X(sel[k]));
        (* keep *) sky130_fd_sc_hd__inv_2 sel_b_drive   (.A(tap[k]), .Y(sel_b[k]));
    end

endmodule
