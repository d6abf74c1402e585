`timescale 1ns/1ps
// Real-number model of one channel: the extended range's charge law around the real
// segment counter (rtl/seg_counter.sv, kit cells in Icarus).
//
// With C_1..C_n in feedback (segment n) and a = coi/cc0 (the loop holds inn, so pd moves
// by -a times the output's swing):
//
//   D_n      = C_tot,n * (1 + a) + a * (cc0 + cpd),      C_tot,n = c0 + c1 + ... + cn
//   V_p      = vpd0 - I * ron1
//   V_out(t) = vout0 + [ I*t + sum_{k<=n} ( c_k*(t_k - vout0 + V_p - vrefc) - q_k ) ] / D_n
//   V_lag(t) = V_out(t) - I * tau_n / D_n,  at least vout0 in segment 0, at most vmax
//
// t runs from rst1's fall; while rst3 is high the output sits at vout0. The comparator
// compares V_lag with the tap that the counter's sel selects plus vos_k and rises td_k after
// the crossing, which is solved in closed form (V_lag is a straight line in t within a
// segment); it falls as soon as the output is under the selected reference. C_k joins when
// the counter's act_k rises, so the counter's own behaviour (one bit a step, hold, clear by
// line, saturation at 4 with t4 kept) is carried as it is.
//
// Parameters: the nominal polyline below; +params=FILE overrides them, one `name value` pair
// a line in SI units, `#` starting a comment line. An unknown name or an unreadable file is
// fatal.
module channel (
    input  logic       line, rst1, rst2, rst3, hold, range,
    output logic [2:0] seg,
    output logic       cmp
);
    real iph = 0.0;   // photocurrent in A; the bench sets it
    real vout;        // output in V

    // ---- parameters (SI units), nominal polyline ----
    real vref  = 0.4;       // OTA reference
    real vrefc = 0.4;       // precharge copy of vref: pd-side precharge of every bank capacitor
    real tap [1:4];         // ladder taps t1..t4 as simulated
    real vtop  = 1.4;       // top of the last segment and of the linear range
    real c   [0:4];         // c0: Cint with parasitics; c1..c4: bank capacitors with parasitics
    real cc0   = 0.6e-12;   // C0, pd to inn
    real cpd   = 0.5e-12;   // everything else from pd to ground
    real coi   = 0.0;       // out-to-inn capacitance of the extracted core
    real vout0 = 0.4;       // output at the start of integration, zero current
    real vpd0  = 0.4;       // pd during integration at zero current
    real ron1  = 0.0;       // rst1's on-resistance
    real q   [1:4];         // charge delivered to pd when C_k joins, positive into pd
    real tau [0:4];         // read lag of the output ramp in segment n
    real vos [1:4];         // comparator trip against tap k
    real td  [1:4];         // trip to C_k joining
    real vmax  = 1.45;      // highest output the OTA reaches
    real tint  = 2e-6;      // integration time, rst1 falling to the read
    real thold = 1.84e-6;   // hold rises this long after integration starts

    // ---- the real counter ----
    logic [4:1] pre, pre_b, act, act_b, sel, sel_b;
    seg_counter counter (
        .cmp(cmp), .line(line), .hold(hold), .range(range), .seg(seg),
        .pre(pre), .pre_b(pre_b), .act(act), .act_b(act_b), .sel(sel), .sel_b(sel_b)
    );

    // ---- parameter file ----
    initial begin : load_params
        string  path, text, name;
        integer fd, got, lineno;
        real    value;
        tap[1] = 0.6;     tap[2] = 0.8;     tap[3] = 1.0;     tap[4] = 1.2;
        c[0]   = 0.2e-12; c[1]   = 0.4e-12; c[2]   = 1.2e-12; c[3]   = 3.6e-12; c[4] = 10.8e-12;
        for (int k = 1; k <= 4; k++) begin q[k] = 0.0; vos[k] = 0.0; td[k] = 0.0; end
        for (int n = 0; n <= 4; n++) tau[n] = 0.0;
        if ($value$plusargs("params=%s", path)) begin
            fd = $fopen(path, "r");
            if (fd == 0) $fatal(1, "channel: cannot read parameter file %s", path);
            lineno = 0;
            while (!$feof(fd)) begin
                text = "";
                got = $fgets(text, fd);
                lineno++;
                if (got == 0) continue;
                name = "";
                got = $sscanf(text, "%s %f", name, value);
                if (got <= 0 || name.len() == 0 || name[0] == "#") continue;
                if (got != 2) $fatal(1, "channel: %s line %0d: no value for %s", path, lineno, name);
                set_param(name, value, path, lineno);
            end
            $fclose(fd);
        end
        if (cc0 <= 0.0 || c[0] <= 0.0) $fatal(1, "channel: cc0 and c0 must be positive");
    end

    // the parameter that a name stands for (Icarus compares strings by ==, not by case)
    task automatic set_param(input string name, input real value, input string path, input integer lineno);
        bit known;
        known = 1;
        if      (name == "vref")  vref  = value;
        else if (name == "vrefc") vrefc = value;
        else if (name == "vtop")  vtop  = value;
        else if (name == "cc0")   cc0   = value;
        else if (name == "cpd")   cpd   = value;
        else if (name == "coi")   coi   = value;
        else if (name == "vout0") vout0 = value;
        else if (name == "vpd0")  vpd0  = value;
        else if (name == "ron1")  ron1  = value;
        else if (name == "vmax")  vmax  = value;
        else if (name == "tint")  tint  = value;
        else if (name == "thold") thold = value;
        else begin
            known = 0;
            for (int k = 0; k <= 4; k++) begin
                if (name == $sformatf("c%0d", k))   begin c[k]   = value; known = 1; end
                if (name == $sformatf("tau%0d", k)) begin tau[k] = value; known = 1; end
                if (k == 0) continue;
                if (name == $sformatf("t%0d", k))   begin tap[k] = value; known = 1; end
                if (name == $sformatf("q%0d", k))   begin q[k]   = value; known = 1; end
                if (name == $sformatf("vos%0d", k)) begin vos[k] = value; known = 1; end
                if (name == $sformatf("td%0d", k))  begin td[k]  = value; known = 1; end
            end
        end
        if (!known) $fatal(1, "channel: %s line %0d: unknown parameter %s", path, lineno, name);
    endtask

    // ---- the law ----
    // the capacitors in feedback, as the counter's act_k says
    function automatic int segment();
        segment = 0;
        for (int k = 1; k <= 4; k++) if (act[k] === 1'b1) segment++;
    endfunction

    function automatic real d_n();
        real a, ctot;
        a = coi / cc0;
        ctot = c[0];
        for (int k = 1; k <= 4; k++) if (act[k] === 1'b1) ctot += c[k];
        d_n = ctot * (1.0 + a) + a * (cc0 + cpd);
    endfunction

    function automatic real q_bank(input real i);
        real vp;
        vp = vpd0 - i * ron1;
        q_bank = 0.0;
        for (int k = 1; k <= 4; k++)
            if (act[k] === 1'b1) q_bank += c[k] * (tap[k] - vout0 + vp - vrefc) - q[k];
    endfunction

    // integration state: t_start is rst1's fall in ns
    real t_start = 0.0;
    bit  integrating = 0;

    // lagged output at time t (ns), before clipping
    function automatic real v_lag(input real t);
        real te;
        te = (t - t_start) * 1e-9;
        v_lag = vout0 + (iph * (te - tau[segment()]) + q_bank(iph)) / d_n();
    endfunction

    function automatic real vout_at(input real t);
        if (!integrating || rst3 !== 1'b0) return vout0;
        vout_at = v_lag(t);
        if (segment() == 0 && vout_at < vout0) vout_at = vout0;
        if (vout_at > vmax) vout_at = vmax;
    endfunction

    // time (ns) at which V_lag reaches v in the present segment
    function automatic real t_reach(input real v);
        t_reach = t_start + 1e9 * (tau[segment()] + ((v - vout0) * d_n() - q_bank(iph)) / iph);
    endfunction

    // ---- comparator ----
    // the tap index that sel selects; 0 when sel is not one-hot
    function automatic int selected();
        selected = 0;
        case (sel)
            4'b0001: selected = 1;
            4'b0010: selected = 2;
            4'b0100: selected = 3;
            4'b1000: selected = 4;
            default: selected = 0;
        endcase
    endfunction

    // a pending rise is identified by its tag; a change of state makes it stale
    integer tag = 0;
    integer fired;
    real    t_valid = 0.0;   // when the present state (segment, sel, reset phase, iph) began
    logic   rst1_seen = 1'bx;

    initial cmp = 1'b0;

    always @(iph, rst1, rst3, act, sel, line) begin
        if (rst1 === 1'b0 && rst1_seen !== 1'b0) begin
            t_start = $realtime;
            integrating = 1;
        end else if (rst1 !== 1'b0) begin
            integrating = 0;
        end
        rst1_seen = rst1;
        t_valid = $realtime;
        decide();
    end

    always @(fired) begin
        if (fired == tag) begin
            cmp = 1'b1;
            vout = vout_at($realtime);
        end
    end

    task automatic decide();
        int  k;
        real r, now, t_trip;
        now = $realtime;
        vout = vout_at(now);
        k = selected();
        tag++;                                // any pending rise is stale
        if (k == 0) begin
            cmp = 1'b0;
            return;
        end
        r = tap[k] + vos[k];
        if (vout < r) cmp = 1'b0;
        if (cmp === 1'b1) return;
        if (vout >= r) t_trip = now;           // already over: trips now
        else if (!integrating || rst3 !== 1'b0 || iph <= 0.0 || r >= vmax) return;
        else t_trip = t_reach(r);
        if (t_trip < t_valid) t_trip = t_valid;
        t_trip = t_trip + 1e9 * td[k];
        if (t_trip < now) t_trip = now;
        fired <= #(t_trip - now) tag;
    endtask

    // the output is refreshed each nanosecond for benches that watch it; crossings do not use it
    always #1 vout = vout_at($realtime);

endmodule
