# Sequencer constraints at 32.768 kHz
current_design pirel_seq

# Clock
set clk_period 30517.578
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derates at every corner
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Comparator bit. The set-reset latch decides in the gap after phi1 falls, half a period
# after the sampling edge, so we allow it 2 us beyond that and hold it for the first 1 us.
set_input_delay -clock clk -max [expr {$clk_period / 2 + 2000}] [get_ports bs]
set_input_delay -clock clk -min 1000 [get_ports bs]

# Controls from the capsule's controller, which drives them from the same clock through
# its pads. We give it 20 % of the period and ask it to hold them 10 ns after the edge.
set controls [get_ports {rst_n start mode len[*]}]
set_input_delay -clock clk -max [expr {$clk_period * 0.2}] $controls
set_input_delay -clock clk -min 10 $controls

# Power-down from the same controller, which changes it on falling clock edges, so its 20 %
# budget and 10 ns hold count from the falling edge. It reaches only the registers'
# asynchronous clear, so these delays time its release as recovery and removal.
set_input_delay -clock clk -clock_fall -max [expr {$clk_period * 0.2}] [get_ports pd]
set_input_delay -clock clk -clock_fall -min 10 [get_ports pd]

# Switch controls into the analog switch logic. They must settle within 1 us of the edge
# that opens phi1, which keeps the chopper swap and the integrator reset near its start.
set switches [get_ports {int_rst ref_sel chop}]
set_output_delay -clock clk -max [expr {$clk_period - 1000}] $switches
set_output_delay -clock clk -min 0 $switches

# Result to the controller, which reads it with the same 20 % budget as its own drive
set results [get_ports {count[*] done busy}]
set_output_delay -clock clk -max [expr {$clk_period * 0.2}] $results
set_output_delay -clock clk -min 0 $results
