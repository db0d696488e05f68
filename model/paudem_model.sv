// paudem loop, real-number model

`timescale 1ns / 1ps

module paudem_model;

    localparam int MAXK = 23;           // slices at most: the LFSR's degree
    localparam int MAXP = 8 * MAXK + 32;
    localparam int DEGREE = 23;         // x^23 + x^18 + 1, as rtl/dem_gen.sv
    localparam int TAP = 18;
    localparam real PI = 3.14159265358979323846;

    // params file
    string pname [0:MAXP-1];
    real   pval  [0:MAXP-1];
    bit    pused [0:MAXP-1];
    int    np;

    function automatic int find(input string name);
        for (int i = 0; i < np; i++) if (pname[i] == name) return i;
        return -1;
    endfunction

    function automatic real get(input string name);
        int i;
        i = find(name);
        if (i < 0) $fatal(1, "paudem_model: parameter '%s' missing from the params file", name);
        pused[i] = 1;
        return pval[i];
    endfunction

    task automatic read_params(input string file);
        int fd, cnt, lineno;
        string line, name, value, extra;
        real v;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "paudem_model: cannot open params file '%s'", file);
        np = 0;
        lineno = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            lineno++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    if (i == 0) line = "";
                    else line = line.substr(0, i - 1);
                    break;
                end
            name = ""; value = ""; extra = "";
            cnt = $sscanf(line, "%s %s %s", name, value, extra);
            if (cnt <= 0 || name == "") continue;
            if (cnt != 2)
                $fatal(1, "paudem_model: %s line %0d: want 'name value', got '%s'", file, lineno, line);
            extra = "";
            if ($sscanf(value, "%g%s", v, extra) != 1 || v != v)
                $fatal(1, "paudem_model: %s line %0d: '%s' is not a number", file, lineno, value);
            if (find(name) >= 0)
                $fatal(1, "paudem_model: %s line %0d: '%s' given twice", file, lineno, name);
            if (np == MAXP) $fatal(1, "paudem_model: %s: too many lines", file);
            pname[np] = name;
            pval[np] = v;
            pused[np] = 0;
            np++;
        end
        $fclose(fd);
    endtask

    // run settings
    string params_file, out_file, trace_file;
    int n_out, n_skip, fin_bin, dem_on, burst_start, burst_len;
    real amp, dc, scale, burst_amp;
    longint unsigned seed_noise;
    int seed_dem;

    // loop parameters
    int  levels, nk;
    real fs, osr, vref, tint, tdecide, sigma_in;
    real cs1, ci1, cp1, a0_1, fu1, sr1, swing1;
    real cs2, ci2, cp2, a0_2, fu2, sr2, swing2;
    real tap [1:MAXK];
    real trip0 [1:MAXK];
    real trip1 [1:MAXK];
    real delay [1:MAXK];
    real c1 [1:MAXK];                   // unit weight: mean of its p and n sides
    real c2 [1:MAXK];
    real th0 [1:MAXK];                  // thresholds in the two DEM states
    real th1 [1:MAXK];

    // integrator step coefficients
    real pole1, gin1, pole2, gin2, eps1, eps2, tau1, tau2;

    // noise generator (xorshift64, Box-Muller)
    longint unsigned rng;
    real gauss_spare;
    bit  have_spare;

    function automatic real uniform();
        rng = rng ^ (rng << 13);
        rng = rng ^ (rng >> 7);
        rng = rng ^ (rng << 17);
        return (real'(rng >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gauss();
        real r, a;
        if (have_spare) begin
            have_spare = 0;
            return gauss_spare;
        end
        r = $sqrt(-2.0 * $ln(uniform()));
        a = 2.0 * PI * uniform();
        gauss_spare = r * $sin(a);
        have_spare = 1;
        return r * $cos(a);
    endfunction

    // charge step of a delaying integrator with finite gain, then settling, slew and clipping:
    // summing node at -y/a0, so (ci + ctot/a0) y' = (ci + (ci + cp)/a0) y + q
    function automatic real step(input real y, input real ylin, input real eps, input real tau,
                                 input real sr, input real swing);
        real dy, t0, ynew;
        dy = ylin - y;
        if (sr > 0.0 && (dy > sr * tau || -dy > sr * tau)) begin
            t0 = (dy > 0.0 ? dy : -dy) / sr - tau;
            if (tint <= t0) ynew = y + (dy > 0.0 ? sr * tint : -sr * tint);
            else ynew = ylin - (dy > 0.0 ? 1.0 : -1.0) * sr * tau * $exp(-(tint - t0) / tau);
        end else begin
            ynew = y + dy * (1.0 - eps);
        end
        if (ynew > swing) ynew = swing;
        if (ynew < -swing) ynew = -swing;
        return ynew;
    endfunction

    // one clock of the LFSR: nk single steps
    function automatic logic [DEGREE-1:0] leap(input logic [DEGREE-1:0] s, input int steps);
        for (int i = 0; i < steps; i++) s = {s[DEGREE-2:0], s[DEGREE-1] ^ s[TAP-1]};
        return s;
    endfunction

    task automatic read_loop();
        real cd1, cd2, ctot1, ctot2;
        fs = get("fs");
        osr = get("osr");
        levels = $rtoi(get("levels"));
        if (real'(levels) != get("levels") || levels < 2 || levels - 1 > MAXK)
            $fatal(1, "paudem_model: levels = %g: want an integer from 2 to %0d", get("levels"), MAXK + 1);
        nk = levels - 1;
        vref = get("vref");
        cs1 = get("cs1"); ci1 = get("ci1"); cp1 = get("cp1");
        cs2 = get("cs2"); ci2 = get("ci2"); cp2 = get("cp2");
        a0_1 = get("a0_1"); a0_2 = get("a0_2");
        fu1 = get("fu1"); fu2 = get("fu2");
        sr1 = get("sr1"); sr2 = get("sr2");
        tint = get("tint");
        tdecide = get("tdecide");
        swing1 = get("swing1"); swing2 = get("swing2");
        sigma_in = get("sigma_in");
        cd1 = 0.0; cd2 = 0.0;
        for (int k = 1; k <= nk; k++) begin
            tap[k] = get($sformatf("tap%0d", k));
            trip0[k] = get($sformatf("trip0_%0d", k));
            trip1[k] = get($sformatf("trip1_%0d", k));
            delay[k] = get($sformatf("delay%0d", k));
            c1[k] = 0.5 * (get($sformatf("c1p_%0d", k)) + get($sformatf("c1n_%0d", k)));
            c2[k] = 0.5 * (get($sformatf("c2p_%0d", k)) + get($sformatf("c2n_%0d", k)));
            cd1 += c1[k];
            cd2 += c2[k];
        end
        for (int i = 0; i < np; i++)
            if (!pused[i]) $fatal(1, "paudem_model: unknown parameter '%s' in %s", pname[i], params_file);
        if (ci1 <= 0.0 || ci2 <= 0.0 || a0_1 <= 0.0 || a0_2 <= 0.0 || fu1 <= 0.0 || fu2 <= 0.0
            || tint <= 0.0 || swing1 <= 0.0 || swing2 <= 0.0 || sigma_in < 0.0 || sr1 < 0.0 || sr2 < 0.0)
            $fatal(1, "paudem_model: ci, a0, fu, tint and swing must be positive; sigma_in and sr not negative");

        // finite gain: pole and input weight of each integrator
        ctot1 = cs1 + cd1 + ci1 + cp1;
        ctot2 = cs2 + cd2 + ci2 + cp2;
        pole1 = (ci1 + (ci1 + cp1) / a0_1) / (ci1 + ctot1 / a0_1);
        pole2 = (ci2 + (ci2 + cp2) / a0_2) / (ci2 + ctot2 / a0_2);
        gin1 = 1.0 / (ci1 + ctot1 / a0_1);
        gin2 = 1.0 / (ci2 + ctot2 / a0_2);

        // settling: tau = 1 / (2 pi fu) over tint
        tau1 = 1.0 / (2.0 * PI * fu1);
        tau2 = 1.0 / (2.0 * PI * fu2);
        eps1 = $exp(-tint / tau1);
        eps2 = $exp(-tint / tau2);

        // thresholds: tap + scale (trip - tap)
        for (int k = 1; k <= nk; k++) begin
            th0[k] = tap[k] + scale * (trip0[k] - tap[k]);
            th1[k] = tap[k] + scale * (trip1[k] - tap[k]);
        end
    endtask

    // the run
    int fd_out, fd_trace, slow, m;
    real y1, y2, y1n, y2n, u, a, qdac1, qdac2;
    logic [DEGREE-1:0] state;
    bit d [1:MAXK];

    initial begin
        if (!$value$plusargs("params=%s", params_file)) $fatal(1, "paudem_model: no +params=FILE");
        if (!$value$plusargs("out=%s", out_file)) $fatal(1, "paudem_model: no +out=FILE");
        if (!$value$plusargs("n=%d", n_out) || n_out < 1) $fatal(1, "paudem_model: no +n=CLOCKS");
        if (!$value$plusargs("skip=%d", n_skip)) n_skip = 0;
        if (!$value$plusargs("dem=%d", dem_on) || (dem_on != 0 && dem_on != 1))
            $fatal(1, "paudem_model: no +dem=1|0");
        if (!$value$plusargs("scale=%g", scale)) $fatal(1, "paudem_model: no +scale=S");
        if (!$value$plusargs("dc=%g", dc)) dc = 0.0;
        if ($value$plusargs("amp=%g", amp)) begin
            if (!$value$plusargs("fin_bin=%d", fin_bin)) $fatal(1, "paudem_model: +amp without +fin_bin");
        end else begin
            amp = 0.0;
            fin_bin = 0;
            if (!$test$plusargs("dc=")) $fatal(1, "paudem_model: no input: +amp= and +fin_bin=, or +dc=");
        end
        if (!$value$plusargs("burst_len=%d", burst_len)) burst_len = 0;
        if (burst_len > 0) begin
            if (!$value$plusargs("burst_start=%d", burst_start) || !$value$plusargs("burst_amp=%g", burst_amp))
                $fatal(1, "paudem_model: +burst_len without +burst_start and +burst_amp");
        end
        if (!$value$plusargs("seed_noise=%d", seed_noise)) seed_noise = 1;
        if (!$value$plusargs("seed_dem=%d", seed_dem)) seed_dem = 23'h5A3C96;
        if (seed_dem[DEGREE-1:0] == 0) $fatal(1, "paudem_model: +seed_dem gives a zero LFSR state");

        read_params(params_file);
        read_loop();

        // comparator delays against the decision time
        slow = 0;
        for (int k = 1; k <= nk; k++)
            if (delay[k] > tdecide) begin
                slow++;
                $display("warning: comparator %0d delay %.3g ns is longer than the %.3g ns the decision has",
                         k, delay[k] * 1e9, tdecide * 1e9);
            end
        $display("slow_comparators = %0d", slow);

        rng = seed_noise * 64'h9E3779B97F4A7C15 + 64'h2545F4914F6CDD1D;
        if (rng == 0) rng = 1;
        have_spare = 0;
        state = seed_dem[DEGREE-1:0];
        fd_out = $fopen(out_file, "w");
        if (fd_out == 0) $fatal(1, "paudem_model: cannot write '%s'", out_file);
        fd_trace = 0;
        if ($value$plusargs("trace=%s", trace_file)) begin
            fd_trace = $fopen(trace_file, "w");
            if (fd_trace == 0) $fatal(1, "paudem_model: cannot write '%s'", trace_file);
            $fdisplay(fd_trace, "# n m r u y1 y2");
        end

        y1 = 0.0;
        y2 = 0.0;
        for (int n = 0; n < n_skip + n_out; n++) begin
            // input, sampled in p1
            a = (burst_len > 0 && n >= burst_start && n < burst_start + burst_len) ? burst_amp : amp;
            u = dc + a * $sin(2.0 * PI * fin_bin * (n - n_skip) / n_out);
            if (sigma_in > 0.0) u = u + sigma_in * gauss();

            // flash: slice k in DEM state r_k = state[k-1]
            m = 0;
            qdac1 = 0.0;
            qdac2 = 0.0;
            for (int k = 1; k <= nk; k++) begin
                d[k] = y2 > (state[k-1] ? th1[k] : th0[k]);
                m += d[k];
                qdac1 += c1[k] * (d[k] ? vref : -vref);
                qdac2 += c2[k] * (d[k] ? vref : -vref);
            end
            if (n >= n_skip) $fdisplay(fd_out, "%0d", m);
            if (fd_trace != 0) $fdisplay(fd_trace, "%0d %0d %h %.9g %.9g %.9g", n, m, state, u, y1, y2);

            // integrators, delaying: both from this clock's y1, y2 and decisions
            y1n = step(y1, pole1 * y1 + gin1 * (cs1 * u - qdac1), eps1, tau1, sr1, swing1);
            y2n = step(y2, pole2 * y2 + gin2 * (cs2 * y1 - qdac2), eps2, tau2, sr2, swing2);
            y1 = y1n;
            y2 = y2n;

            // DEM bits step with p2's fall, or stay
            if (dem_on) state = leap(state, nk);
        end
        $fclose(fd_out);
        if (fd_trace != 0) $fclose(fd_trace);
        $finish;
    end

endmodule
