`timescale 1ns / 1ps

module dem_reset_tb;

    localparam realtime T = 40ns;   // edges at multiples of T/2, events at multiples of T/8
    localparam int CLOCKS = 64;     // clocks watched after each release

    logic       clk = 0;
    logic       rst_n;
    logic [8:1] d;
    wire  [8:1] r;
    wire  [3:0] code;

    dem_gen dut (.clk, .rst_n, .d, .r, .code);

    always #(T / 2) clk = ~clk;

    function automatic logic [11:0] unknown_bits;
        logic [11:0] v, u;
        v = {r, code};
        for (int i = 0; i < 12; i++) u[i] = v[i] !== 1'b0 && v[i] !== 1'b1;
        return u;
    endfunction

    // every output bit, sampled between all edges and events once reset is asserted
    logic [11:0] unknown = '0;
    bit watching = 0;

    initial begin
        #(T / 16);
        forever begin
            if (watching) unknown |= unknown_bits();
            #(T / 8);
        end
    end

    initial begin
        // registers unknown, clock running, decisions unknown
        rst_n = 1;
        d = 'x;
        #(3 * T + T / 4);
        if (unknown_bits() !== '1)
            $fatal(1, "outputs %b known before any reset: the test cannot show what reset sets",
                   ~unknown_bits());

        // asserted while clk is high, released while it is low
        #(3 * T / 8) rst_n = 0;
        watching = 1;
        #(2 * T) d = 8'b0000_1111;
        #(T / 2) rst_n = 1;
        repeat (CLOCKS) @(posedge clk) #(T / 8) d = ~d;

        // again mid-run: asserted while clk is low, released while it is high
        #(T / 2) rst_n = 0;
        #(7 * T / 4) rst_n = 1;
        repeat (CLOCKS) @(posedge clk) #(T / 8) d = {d[7:1], ~d[8]};
        #(T / 2);
        $display("unknown output bits {r[8:1], code[3:0]}: %b", unknown);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
