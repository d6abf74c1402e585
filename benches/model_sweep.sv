`timescale 1ns/1ps
// Sweep of the channel model: one line per current, in the plan's line timing, and one record a
// line, `iph vout seg range`, at the read.
//
//   +params=FILE   the model's parameter set (see model/channel.sv); the nominal one without it
//   +out=FILE      the records (required)
//   +lines=FILE    lines of `iph range` to run, in place of the sweep
//   +points=N      currents per range in the log sweep from 50 pA to 2.5 uA (default 120)
//
// Line timing (relative to each line's start): line high until 0.850 us, rst2 until 0.898 us,
// rst1 until 0.900 us (integration starts), rst3 until 0.902 us, hold from 2.740 us, read at
// 2.900 us; the next line starts at 3.000 us. The first line starts 10 ns after time 0, since the
// counter's flip-flops clear on a rising edge of line.
module model_sweep;
    logic line = 0, rst1 = 0, rst2 = 0, rst3 = 0, hold = 0, range = 1;
    logic [2:0] seg;
    logic cmp;

    channel dut (.line(line), .rst1(rst1), .rst2(rst2), .rst3(rst3), .hold(hold), .range(range),
                 .seg(seg), .cmp(cmp));

    localparam real I_LO = 50e-12, I_HI = 2.5e-6;

    real    currents [$];
    integer ranges   [$];

    task automatic run_line(input real i, input integer rng, input integer fd);
        real v;
        range = rng[0];
        dut.iph = i;
        line = 1; rst1 = 1; rst2 = 1; rst3 = 1; hold = 0;
        #850  line = 0;
        #48   rst2 = 0;
        #2    rst1 = 0;
        #2    rst3 = 0;
        #1838 hold = 1;
        #160  v = dut.vout_at($realtime);
        $fdisplay(fd, "%.6e %.7f %b %0d", i, v, seg, rng);
        #100  ;
    endtask

    initial begin : sweep
        string  out_path, list_path, text;
        integer fd, fl, points, got, rng;
        real    i;
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_sweep: +out=FILE is required");
        if (!$value$plusargs("points=%d", points)) points = 120;
        if ($value$plusargs("lines=%s", list_path)) begin
            fl = $fopen(list_path, "r");
            if (fl == 0) $fatal(1, "model_sweep: cannot read %s", list_path);
            while (!$feof(fl)) begin
                text = "";
                got = $fgets(text, fl);
                if (got == 0) continue;
                got = $sscanf(text, "%f %d", i, rng);
                if (got <= 0) continue;
                if (got != 2 || (rng != 0 && rng != 1)) $fatal(1, "model_sweep: bad line in %s: %s", list_path, text);
                currents.push_back(i);
                ranges.push_back(rng);
            end
            $fclose(fl);
        end else begin
            if (points < 2) $fatal(1, "model_sweep: +points must be at least 2");
            for (rng = 1; rng >= 0; rng--)
                for (int n = 0; n < points; n++) begin
                    currents.push_back(I_LO * (I_HI / I_LO) ** (real'(n) / (points - 1)));
                    ranges.push_back(rng);
                end
        end
        if (currents.size() == 0) $fatal(1, "model_sweep: no currents to run");
        fd = $fopen(out_path, "w");
        if (fd == 0) $fatal(1, "model_sweep: cannot write %s", out_path);
        #10;
        foreach (currents[n]) run_line(currents[n], ranges[n], fd);
        $fclose(fd);
        $finish;
    end
endmodule
