#------------------------------------------------------------------------------
# constraint.sdc
# Timing constraints for seltrim_logic
#------------------------------------------------------------------------------
current_design seltrim_logic

#------------------------------------------------------------------------------
# Clocks
#------------------------------------------------------------------------------
set ref_period  13.333
set div_period  2.85
set ring_period 0.714

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# div is core 1's ring divided by N, and a free-running ring can sit far from
# N times the reference while the bands are searched. Band 0 at its top tap at
# ff and -40 C runs up to 1.4 GHz, which over N = 4 gives the 2.85 ns here.
create_clock -name div -period $div_period [get_ports div]

# The sequencer, the trim search and the counts' falling-edge samples run on
# the kit's clock gate, fed the inverted reference. The gate's own timing
# arcs check its enable, which settles while ref_clk is high.

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

#------------------------------------------------------------------------------
# Derates
#------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

#------------------------------------------------------------------------------
# Drive and load
#------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 [all_outputs]

#------------------------------------------------------------------------------
# Register bus, reference domain
#------------------------------------------------------------------------------
set bus_inputs [get_ports {reg_address[*] reg_write_data[*] reg_write}]
set_input_delay -clock ref_clk -max 2.0 $bus_inputs
set_input_delay -clock ref_clk -min 0.0 $bus_inputs

#------------------------------------------------------------------------------
# Analog controls and status
#------------------------------------------------------------------------------
# The 1 ns is wiring to the analog blocks. The counter takes band, N and
# inj_en again at its own wrap, half a reference period after they change.
# locked is the reference domain's falling-edge flag gated by the watchdog,
# so it is timed with the reference outputs, and its div part with the gate.
set ref_outputs [get_ports {bin0 bin1 bin2 nsel0 nsel1 nsel2 inj_en cp_en preset
                            p0 p1 p2 p3 p4 p5 bias_en t0 t1 t2 t3 t4 cal_fail
                            locked reg_read_data[*]}]
set_output_delay -clock ref_clk -max 1.0 $ref_outputs
set_output_delay -clock ref_clk -min 0.0 $ref_outputs

# The read port has no side effect, and the table and status bits that come
# from falling-edge registers may reach the host a reference period after
# they change, so its paths are held to one period.
set_max_delay $ref_period -to [get_ports {reg_read_data[*]}]

set div_outputs [get_ports {lor}]
set_output_delay -clock div -max 0.6 $div_outputs
set_output_delay -clock div -min 0.0 $div_outputs

#------------------------------------------------------------------------------
# Crossings between ref_clk and div
#------------------------------------------------------------------------------
# Every crossing lands on a two-flop synchroniser, and only the second flop is
# used. One div period bounds the skew between the bits of the Gray reference
# activity count, and hold is not checked.
set_max_delay -ignore_clock_latency $div_period -from [get_clocks ref_clk] -to [get_clocks div]
set_max_delay -ignore_clock_latency $div_period -from [get_clocks div] -to [get_clocks ref_clk]

# The watchdog's gate and the status bits reach the reference-domain pins,
# which the analog side and the bus read with no relation to div, within
# one div period of their own edge.
set_max_delay -ignore_clock_latency [expr {$div_period + 1.0}] -from [get_clocks div] -to $ref_outputs

set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref_clk]

#------------------------------------------------------------------------------
# Asynchronous inputs
#------------------------------------------------------------------------------
# rc0 to rc3 are the counter's Gray count of core 1's edges, sampled on both
# edges of ref_clk through two-flop synchronisers. A sample may catch one bit
# in change only if the bits reach the first flops within one ring period of
# each other at the fastest ring, so each arrives within that period.
set ring_count [get_ports {rc0 rc1 rc2 rc3}]
set_max_delay -ignore_clock_latency $ring_period -from $ring_count
set_false_path -hold -from $ring_count

# late and inwin are single bits from the detector's latches, each taken
# through a two-flop synchroniser.
set ring_flags [get_ports {late inwin}]
set_max_delay $div_period -from $ring_flags
set_false_path -hold -from $ring_flags

# reset is asserted at once in both domains and released through a two-flop
# synchroniser in each. Only its assertion leaves the port untimed. The
# synchronisers' outputs are timed for recovery and removal at every flop,
# the falling-edge and gated ones too.
set_false_path -from [get_ports reset]
