`timescale 1ns / 1ps

module dem_cosim_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [8:1] d,
    output logic [8:1] r,
    output logic [3:0] code
);

    dem_gen dem (.clk(clk), .rst_n(rst_n), .d(d), .r(r), .code(code));

    // progress: the simulated clock every 32 clocks
    int unsigned clocks = 0;
    always @(posedge clk) begin
        clocks <= clocks + 1;
        if ((clocks + 1) % 32 == 0)
            $display("modulator: clock %0d at %0.2f us", clocks + 1, $realtime / 1000.0);
    end

endmodule
