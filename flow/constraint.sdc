current_design column_fsm

# State machine clock, 250 MHz
# Both edges are used. The falling edge runs a second strobe synchroniser
# and the outputs of a window that closes on it, so the paths between the
# two edges have half a period.
create_clock -name clk -period 4.0 [get_ports clk]

# Strobe from the delay line
# Each strobe clocks the address latch and sets the strobe flag. Strobes come
# at random, never sooner than 24 ns apart (20 ns or more to nrech falling,
# then the 4 ns recharge pulse), so 24 ns stands in for a period. The strobe
# is asynchronous to clk.
create_clock -name strobe -period 24.0 [get_ports strobe]

# Pair clash
# The collision flag is clocked by the clash gate (both rails of some pair
# high), so its clock starts at that gate's output pin. The gate is the
# driver of the named net clash, which synthesis keeps.
create_clock -name clash -period 24.0 \
    [get_pins -of_objects [get_nets clash] -filter "direction == output"]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Address against the strobe
# The delay line brings the strobe at least 0.5 ns after the address lines at
# the fast corner, and the lines hold until nrech falls, at least 20 ns after
# the strobe (4 ns is used). Both are checked on the strobe edge itself, so
# setup has multicycle 0 and hold -1.
set address_lines [get_ports {a[*] ab[*]}]
set_input_delay -clock strobe -max -0.5 $address_lines
set_input_delay -clock strobe -min 4.0 $address_lines
set_multicycle_path 0 -setup -from $address_lines -to [get_clocks strobe]
set_multicycle_path -1 -hold -from $address_lines -to [get_clocks strobe]

# Asynchronous inputs
# pd and rst_n clear the machine at once and are released through run_sync,
# and out feeds two-flop synchronisers. They change at any time, so they keep
# a bound of one clock period and no hold check.
set async_inputs [get_ports {pd rst_n out}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 4.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Crossings from clk
# arm opens the latch and clears the strobe and collision flags. It comes
# from a rising and a falling flop. A strobe
# next to an arming edge may find the latch open or shut, and the strobe flag
# reaches the state machine through its synchroniser either way. These paths
# keep a bound of one period and no hold check.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks {strobe clash}]
set_false_path -hold -from [get_clocks clk] -to [get_clocks {strobe clash}]

# Crossings into clk
# The strobe flag and the address lines enter through two-flop
# synchronisers. The latch is read at the publishing edge, at least 20 ns
# after the strobe. The collision flag is read at that edge too, so a clash
# within a setup time of it may go either way. All keep a bound of one period
# and no hold check.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks {strobe clash}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks {strobe clash}] -to [get_clocks clk]

# Outputs
# The co-simulated column counts 1 ns from the clock edge to every output.
# nrech joins a rising and a falling flop, so the outputs are checked against
# two virtual clocks, one on each edge of clk, and every path only against
# the edge that launched it.
create_clock -name out_rising -period 4.0 -waveform {0.0 2.0}
create_clock -name out_falling -period 4.0 -waveform {2.0 4.0}
set_output_delay -clock out_rising -max 3.0 [all_outputs]
set_output_delay -clock out_rising -min 0.0 [all_outputs]
set_output_delay -clock out_falling -max 3.0 -add_delay [all_outputs]
set_output_delay -clock out_falling -min 0.0 -add_delay [all_outputs]
set_false_path -rise_from [get_clocks clk] -to [get_clocks out_falling]
set_false_path -fall_from [get_clocks clk] -to [get_clocks out_rising]
