// dem_gen: the DEM bit generator and the code adder of the PAUDEM flash quantizer.
//
// r[k] drives the twelve crossover gates of comparator slice k (r and its complement, through
// drivers outside this block). The bits come from one maximal-length Fibonacci LFSR of degree 23,
// feedback polynomial x^23 + x^18 + 1 (maximal length, from the table of taps in "Efficient Shift
// Registers, LFSR Counters, and Long Pseudo-Random Sequence Generators", Xilinx application note
// XAPP 052, table 3; checked primitive: x^(2^23-1) = 1 and neither x^((2^23-1)/47) nor
// x^((2^23-1)/178481) is 1 modulo the polynomial). Period 2^23 - 1 = 8388607 clocks, against the
// model's 2^15..2^16-sample runs.
//
// Each clock the register steps eight times (a leap-forward LFSR), so the eight youngest state bits
// s[7:0] are the eight sequence bits made in this clock, and they become r[8:1]. Bit s[i] of one
// clock equals s[i+8] of the next, so no tap among s[7:0] is a delayed copy of another: slice k sees
// the m-sequence decimated by 8 (itself a shift of the same m-sequence, since 8 and 2^23 - 1 are
// coprime) at an offset far from every other slice's.
//
// Timing: clk is the p2 phase. r steps on clk's falling edge (61 ns in the
// cycle) and is settled before the next clkc; code[3:0] (the ones among d[8:1], the thermometer
// code m = 0..8) is registered on clk's rising edge, while the SR outputs hold the decision.
// Reset is asynchronous and active low, to a fixed non-zero seed and a zero code.

`timescale 1ns / 1ps

module dem_gen (
    input  logic       clk,     // p2 phase
    input  logic       rst_n,   // asynchronous, active low
    input  logic [8:1] d,       // comparator decisions, thermometer code
    output logic [8:1] r,       // DEM bit of each slice
    output logic [3:0] code     // popcount of d, 0..8
);

    localparam int unsigned DEGREE = 23;
    localparam int unsigned TAP    = 18;  // x^23 + x^18 + 1
    localparam int unsigned LEAP   = 8;   // steps per clock, one new bit per slice
    localparam logic [DEGREE-1:0] SEED = 23'h5A3C96;  // any non-zero state; fixed for repeatable runs

    logic [DEGREE-1:0] state;

    // One clock of the LFSR: LEAP single steps, each shifting in s[22] ^ s[17].
    function automatic logic [DEGREE-1:0] leap(input logic [DEGREE-1:0] s);
        logic [DEGREE-1:0] t;
        t = s;
        for (int unsigned i = 0; i < LEAP; i++) begin
            t = {t[DEGREE-2:0], t[DEGREE-1] ^ t[TAP-1]};
        end
        return t;
    endfunction

    // Ones in the thermometer code.
    function automatic logic [3:0] ones(input logic [8:1] v);
        logic [3:0] n;
        n = '0;
        for (int unsigned k = 1; k <= 8; k++) begin
            n = n + {3'b000, v[k]};
        end
        return n;
    endfunction

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) state <= SEED;
        else        state <= leap(state);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) code <= '0;
        else        code <= ones(d);
    end

    assign r = state[LEAP-1:0];

endmodule
