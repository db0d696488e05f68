`timescale 1ns / 1ps

module dem_logic_tb;

    localparam int NCLK  = 65538;   // 2^16 states seen, each from three clocks of r
    localparam int W     = 4096;    // window of the copy and mean checks
    localparam int S     = 32;      // shifts: past a whole 23-bit register at one step a clock
    localparam int LIMIT = 160;     // copies: 5 sigma of a fair coin's agreement over W
    localparam int SPREAD = 128;    // means: 4 sigma of a fair coin's ones over W
    localparam logic [22:0] SEED = 23'h5A3C96;
    localparam realtime T = 40ns;

    logic       clk = 0;
    logic       rst_n = 1;
    logic [8:1] d = '0;
    wire  [8:1] r;
    wire  [3:0] code;

    dem_gen dut (.clk, .rst_n, .d, .r, .code);

    int fail_code, fail_r, fail_repeat, fail_copy, fail_mean;
    int worst_copy, worst_mean;

    // reference, one bit a step: b[n] = b[n-23] ^ b[n-18], with seq[n + 23] = b[n]
    // and the seed as b[-23..-1]
    localparam int NBITS = 8 * (NCLK + 1) + 23;
    bit seq [0:NBITS-1];

    // reference popcount: clear the lowest one until none is left
    function automatic int ref_ones(input logic [7:0] v);
        int n = 0;
        while (v != 0) begin
            v = v & (v - 1);
            n++;
        end
        return n;
    endfunction

    // every pattern, one bit apart from the next, so each edge moves the code
    function automatic logic [8:1] pattern(input int c);
        logic [7:0] i = c[7:0];
        return i ^ (i >> 1);
    endfunction

    logic [8:1] want_r [0:NCLK];
    logic [3:0] want_code [0:255];

    // slices' bits over the window, and states seen
    logic [W+2*S-1:0] v [1:8];
    bit [63:0] seen [0:(1 << 17) - 1];
    logic [23:0] hist;

    task automatic check_code(input string at, input int c);
        if (code !== want_code[c[7:0]]) begin
            fail_code++;
            if (fail_code <= 5)
                $display("fail: code %s, clock %0d, d %b: %b, not %0d",
                         at, c, pattern(c), code, want_code[c[7:0]]);
        end
    endtask

    task automatic check_r(input string at, input int c);
        if (r !== want_r[c]) begin
            fail_r++;
            if (fail_r <= 5) $display("fail: r %s, clock %0d: %b, not %b", at, c, r, want_r[c]);
        end
    endtask

    task automatic note_state(input int c);
        logic [22:0] s;
        hist = {hist[15:0], r};
        if (c < 3) return;
        s = hist[22:0];
        if (seen[s >> 6][s[5:0]]) begin
            fail_repeat++;
            if (fail_repeat <= 5) $display("fail: state %h again at clock %0d", s, c);
        end
        seen[s >> 6][s[5:0]] = 1'b1;
    endtask

    task automatic check_copies;
        int a, dev;
        for (int j = 1; j <= 8; j++) begin
            for (int k = j + 1; k <= 8; k++) begin
                for (int s = -S; s <= S; s++) begin
                    a = W - $countones(v[j][S +: W] ^ v[k][S + s +: W]);
                    dev = a > W / 2 ? a - W / 2 : W / 2 - a;
                    if (dev > worst_copy) worst_copy = dev;
                    if (dev > LIMIT) begin
                        fail_copy++;
                        if (fail_copy <= 5)
                            $display("fail: r[%0d] and r[%0d] shifted %0d agree on %0d of %0d",
                                     j, k, s, a, W);
                    end
                end
            end
        end
    endtask

    task automatic check_means;
        int n, dev;
        for (int k = 1; k <= 8; k++) begin
            n = $countones(v[k][S +: W]);
            dev = n > W / 2 ? n - W / 2 : W / 2 - n;
            if (dev > worst_mean) worst_mean = dev;
            if (dev > SPREAD) begin
                fail_mean++;
                $display("fail: r[%0d] has %0d ones in %0d", k, n, W);
            end
        end
    endtask

    initial begin
        for (int j = 0; j < 23; j++) seq[22 - j] = SEED[j];
        for (int n = 23; n < NBITS; n++) seq[n] = seq[n - 23] ^ seq[n - 18];
        // r[k] of clock c is b[8c - k]
        for (int c = 0; c <= NCLK; c++) begin
            int n;
            n = 8 * c + 23;
            want_r[c] = {seq[n - 8], seq[n - 7], seq[n - 6], seq[n - 5],
                         seq[n - 4], seq[n - 3], seq[n - 2], seq[n - 1]};
        end
        for (int c = 0; c < 256; c++) want_code[c] = 4'(ref_ones(pattern(c)));

        // reset as an event between edges, with the clock running
        repeat (3) begin
            #(T / 2) clk = 1;
            #(T / 2) clk = 0;
        end
        #(T / 4) rst_n = 0;
        #(T / 4) clk = 1;
        #(T / 2) clk = 0;
        #(T / 4) rst_n = 1;
        #(T / 8);
        if (r !== want_r[0]) begin
            fail_r++;
            $display("fail: r after reset: %b, not %b", r, want_r[0]);
        end
        if (code !== 4'd0) begin
            fail_code++;
            $display("fail: code after reset: %b", code);
        end
        hist = {16'b0, r};
        #(T / 8);

        // clock c: posedge at 0, d moves at T/4, negedge at T/2
        for (int c = 0; c < NCLK; c++) begin
            clk = 1;
            #(T / 8)  check_code("after its rising edge", c);
            #(T / 8)  d = pattern(c + 1);
            #(T / 8)  check_r("before the falling edge", c);
            #(T / 8)  clk = 0;
            #(T / 8)  check_r("after the falling edge", c + 1);
            note_state(c + 1);
            if (c < W + 2 * S)
                for (int k = 1; k <= 8; k++) v[k][c] = r[k];
            #(T / 4)  check_code("before the next rising edge", c);
            #(T / 8);
        end

        check_copies;
        check_means;
        $display("checks failed: code %0d, r %0d, repeated states %0d, copies %0d, means %0d",
                 fail_code, fail_r, fail_repeat, fail_copy, fail_mean);
        $display("worst: copy %0d, mean %0d (limits %0d, %0d)",
                 worst_copy, worst_mean, LIMIT, SPREAD);
        $display("failures = %0d", fail_code + fail_r + fail_repeat + fail_copy + fail_mean);
        $finish;
    end

endmodule
