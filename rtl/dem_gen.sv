// x^23 + x^18 + 1: maximal length ("Efficient Shift Registers, LFSR Counters, and Long
// Pseudo-Random Sequence Generators", Xilinx application note XAPP 052, table 3), period 2^23 - 1.
// Eight steps a clock: r[8:1] are the eight bits made in that clock.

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
