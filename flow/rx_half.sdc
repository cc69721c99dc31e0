# =============================================================================
# rx_half.sdc -- clocks, crossings and ports of the receiving die
# =============================================================================

source /opt/signoff/sdc.tcl

set reference_period 8.0
set word_period      4.0

# =============================================================================
# Clocks
# =============================================================================

create_clock -name reference_clock -period $reference_period [get_ports reference_clock]
create_clock -name word_clock      -period $word_period      [get_ports word_clock]

# The gearbox's toggle register drives the user clock port; the clock is
# made on the port, after the register and its output buffer, since one on
# the register's own output stops the clock tree builder.
create_generated_clock -name user_clock -source [get_ports word_clock] -divide_by 2 \
    [get_ports user_clock]

# The RX word clock follows the forwarded clock of the transmitting die, 200
# ppm off the reference clock at most. Codes, counts and status cross through
# two-flop synchronisers and handshakes, and the reset assertion into the word
# domain is asynchronous.
set_clock_groups -asynchronous \
    -group [get_clocks reference_clock] \
    -group [get_clocks {word_clock user_clock}]

set_timing_derate -late  1.05
set_timing_derate -early 0.95

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# =============================================================================
# Ports
# =============================================================================

set clock_ports [get_ports {reference_clock word_clock}]
set register_inputs [get_ports {register_address* register_write register_write_data*}]
set data_inputs [get_ports {reset_n sideband_ready sideband_acknowledge deserializer_words*}]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X $clock_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2    -pin X [concat $data_inputs $register_inputs]
set_load 0.02 [all_outputs]

# The reset and the sideband from the transmitting die arrive with no clock of
# this die; each enters a reset synchroniser or a two-flop synchroniser.
set_false_path -from [get_ports {reset_n sideband_ready sideband_acknowledge}]

# register bus, synchronous to the reference clock; reads are combinational
set reference [at_mean_arrival reference_clock]
set_input_delay  {*}$reference -max 2.0 $register_inputs
set_input_delay  {*}$reference -min 0.2 $register_inputs
set_output_delay {*}$reference -max 2.0 [get_ports register_read_data*]
set_output_delay {*}$reference -min 0.0 [get_ports register_read_data*]

# sideband to the transmitting die, divider reset, analog codes and status
set quasi_static [get_ports {sideband_request sideband_data* divider_reset trim_codes* in_phase_code*
                             quadrature_code* clock_select* reference_short link_ready}]
set_output_delay {*}$reference -max [expr {$reference_period / 2}] $quasi_static
set_output_delay {*}$reference -min 0.0 $quasi_static

# deserializer words: the even slicers' words are launched by the same divider
# as the word clock (ck250e); the odd slicers' words come from the other divider
# (ck250o), clocked half a 1 GHz receive clock period (500 ps) later
set word [at_mean_arrival word_clock]
set_input_delay {*}$word -max 1.0 [get_ports deserializer_words*]
set_input_delay {*}$word -min 0.2 [get_ports deserializer_words*]

# User words change with the rising edge of the user clock. Timed against its
# falling edge, they must settle 1 ns before it and hold 1 ns after it at the
# pins, so they move within 3 ns of the rising edge either way.
set user_ports [get_ports user_words*]
set_output_delay -clock user_clock -clock_fall -max  1.0 $user_ports
set_output_delay -clock user_clock -clock_fall -min -1.0 $user_ports

# user_valid toggles with the user clock, from the same register after synthesis
set_output_delay {*}$word -max [expr {$word_period / 2}] [get_ports user_valid]
set_output_delay {*}$word -min 0.0 [get_ports user_valid]

# The word registers load only on the word-clock edges that raise the user
# clock, so the edge that lowers it launches nothing: hold counts from the
# next word-clock edge.
set_multicycle_path -hold -start 1 -from [get_clocks word_clock] -to $user_ports
