current_design dem_gen

# p2: high from 31.3 ns to 61.0 ns of the cycle
set clk_period 62.5
set p2_rise 31.3
set p2_fall 61.0
create_clock -name clk -period $clk_period -waveform [list $p2_rise $p2_fall] [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# 5 % derate, early and late, cells and nets
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# d: valid 11.0 ns into the cycle (clkc at 8.0 ns and 3 ns), held until p2 falls at 61.0 ns
set d_ports [get_ports {d[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $d_ports
set_input_delay -clock clk -max [expr {$clk_period - $p2_rise + 11.0}] $d_ports
set_input_delay -clock clk -min [expr {$p2_fall - $p2_rise}] $d_ports

# r at the slices within 2.0 ns of p2's fall, counted from the clk port.
# driver: sg13g2_buf_4 into the array's r net, 42.4 fF of extracted wiring (largest, slice 2)
# and about 8 fF of gates; slow, 0.6 ns in, derated: 0.42 ns of a 0.45 ns share.
# rb: 40.7 fF of wiring (largest, slice 5), through a driver path of equal delay.
# load: that buf_4 and rb's equal input, 3.6 fF each, and 3 fF of wire
set r_at_slices 2.0
set r_driver 0.45
set r_ports [get_ports {r[*]}]
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - ($r_at_slices - $r_driver)}] $r_ports
set_output_delay -clock clk -clock_fall -min 0.0 $r_ports
set_load 0.010 $r_ports
set_max_transition 0.6 $r_ports

# code: observation only, settled by p2's fall
set code_ports [get_ports {code[*]}]
set_output_delay -clock clk -max [expr {$clk_period - ($p2_fall - $p2_rise)}] $code_ports
set_output_delay -clock clk -min 0.0 $code_ports
set_load 0.005 $code_ports

# rst_n: released once after the supply ramp, at any time in the cycle. A register that
# misses its edge holds the seed one step longer; the seed and its successor share set bits,
# so no mixture of the two is the locked all-zero state, and code is observation only.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
