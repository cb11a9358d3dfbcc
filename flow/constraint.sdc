# ============================================================================
# constraint.sdc  Lane controller timing, in ps and fF
# ============================================================================

# Port budgets count from the tree's mean arrival once the tree is built
source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

set word_period     1000
set transmit_period 500
set receive_period  500

# wclk and tclk come from one source with rising edges aligned, so paths
# between them are timed as synchronous.
create_clock -name wclk -period $word_period     [get_ports wclk]
create_clock -name tclk -period $transmit_period [get_ports tclk]
create_clock -name rclk -period $receive_period  [get_ports rclk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------

set word_inputs  [get_ports {reg_addr[*] reg_wdata[*] reg_we reg_re tx_word[*]}]
set bus_outputs  [get_ports {reg_rdata[*] rx_word[*] rx_valid mission}]
set code_outputs [get_ports {tx_quiet replica_quiet seg[*] rep[*] pk[*] dly[*] vos_even[*] vos_odd[*]}]

set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

set word_clock     [at_mean_arrival wclk]
set transmit_clock [at_mean_arrival tclk]
set receive_clock  [at_mean_arrival rclk]

# The register bus and the mission words come through link_top's shared
# decode and cross the 16 lanes, so 40% of the word period is spent outside.
set_input_delay  {*}$word_clock -max 400 $word_inputs
set_input_delay  {*}$word_clock -min 50  $word_inputs
set_output_delay {*}$word_clock -max 400 $bus_outputs
set_output_delay {*}$word_clock -min 0   $bus_outputs

# tx_mux84 takes tx_d on the same tclk edge that the next byte leaves on,
# so its setup and the wire to the slice take 150 ps of the 500.
set_output_delay {*}$transmit_clock -max 150 [get_ports {tx_d[*]}]
set_output_delay {*}$transmit_clock -min 0   [get_ports {tx_d[*]}]

# rx_deser launches rx_d on ck2, the source of rclk, and its clock-to-out
# and the wire from the slice take 150 ps of the 500.
set_input_delay {*}$receive_clock -max 150 [get_ports {rx_d[*]}]
set_input_delay {*}$receive_clock -min 20  [get_ports {rx_d[*]}]

# The codes and quiet bits set static decoders in the slice, which settle
# over a whole word before training reads the result, so half a word is given.
set_output_delay {*}$word_clock -max 500 $code_outputs
set_output_delay {*}$word_clock -min 0   $code_outputs

# The far end reads sb_out through its own synchroniser and takes a code
# only after two equal reads, so half a word bounds the skew of its bits.
set_output_delay {*}$word_clock -max 500 [get_ports {sb_out[*]}]
set_output_delay {*}$word_clock -min 0   [get_ports {sb_out[*]}]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------

# sb_in comes from the far end with no timing relation. Its first flops
# must see all four bits within one word, which the two-read rule needs.
set sideband_first [get_cells {sideband_sync.meta*}]
set_max_delay -ignore_clock_latency 500 -from [get_ports {sb_in[*]}] -to $sideband_first
set_false_path -hold -from [get_ports {sb_in[*]}] -to $sideband_first

# rst_n is asserted at any time and released through reset_sync in each
# domain, so it only has to reach those flops within the fastest period.
# The bound ends at their reset pins. The assertion that passes on through
# their clear arcs is asynchronous by design, and the release is timed from
# their clocks.
set reset_first [get_pins -of_objects [get_cells {word_reset.* tx_reset.* rx_reset.*}] -filter "direction == input && name == RESETN"]
set_max_delay -ignore_clock_latency 500 -from [get_ports rst_n] -to $reset_first
set_false_path -hold -from [get_ports rst_n] -to $reset_first

# ----------------------------------------------------------------------------
# rclk to wclk FIFO
# ----------------------------------------------------------------------------

# rclk is mesochronous to wclk, so these paths have no fixed phase. The
# write pointer moves at most once a word and the read pointer once a wclk
# cycle, so a bound of the destination period lets a synchroniser see each
# Gray code either whole or one step old.
set write_pointer [get_cells {crossing.write_gray*}]
set read_pointer  [get_cells {crossing.read_gray*}]
set write_first   [get_cells {crossing.write_pointer_sync.meta*}]
set read_first    [get_cells {crossing.read_pointer_sync.meta*}]

set_max_delay -ignore_clock_latency $word_period    -from $write_pointer -to $write_first
set_false_path -hold                                -from $write_pointer -to $write_first
set_max_delay -ignore_clock_latency $receive_period -from $read_pointer  -to $read_first
set_false_path -hold                                -from $read_pointer  -to $read_first

# The overflow flag is held for two words in rclk, so the read side's
# synchroniser needs it within one word period.
set overflow_flag  [get_cells {crossing.overflow_seen*}]
set overflow_first [get_cells {crossing.overflow_sync.meta*}]

set_max_delay -ignore_clock_latency $word_period -from $overflow_flag -to $overflow_first
set_false_path -hold                             -from $overflow_flag -to $overflow_first

# A word is read two wclk edges or more after its write pointer moves, so
# its storage needs only one destination period to reach read_word.
set storage   [get_cells {crossing.storage*}]
set read_word [get_cells {crossing.read_word*}]

set_max_delay -ignore_clock_latency $word_period -from $storage -to $read_word
set_false_path -hold                             -from $storage -to $read_word
