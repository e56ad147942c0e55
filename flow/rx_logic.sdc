# rx_logic constraints, in ps and fF as the ASAP7 libraries are
set ck2_period 500.0
set word_period [expr {4 * $ck2_period}]

# ck2 from the analog clock buffer, 2 GHz
create_clock -name ck2 -period $ck2_period [get_ports ck2]

# The word clock is ck2 divided by four in a register toggled on ck2's falling edges. It is
# created on the gate behind that register, which holds it low in reset, because the tree
# builder fails on a clock created on a register's own output. Once the tree is built, clock
# buffers may sit between that gate and the port, so the gate is found by walking back from it.
proc word_clock_gate {} {
  set pin [get_pins -of_objects [get_nets ck_word] -filter "direction == output"]
  while {[string match "BUF*" [get_property [get_cells -of_objects $pin] ref_name]]} {
    set input [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == input"]
    set pin [get_pins -of_objects [get_nets -of_objects $input] -filter "direction == output"]
  }
  return $pin
}
create_generated_clock -name ck_word -source [get_ports ck2] -edges {2 6 10} [word_clock_gate]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]
set_clock_transition 15 [get_clocks ck2]

# 5 % on-chip variation at every corner, early paths faster and late paths slower
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load at the ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

# The slice drives this block's ck2 pin with ck2_logic, its demux clock inverted and one 8 GHz
# period (125 ps) late, so d changes about 2 UI after a rising edge and 2 UI before the falling
# edge that follows. The delays are counted from that rising edge at the pin. Before the edge
# path the transistor lane gave 140.3 ps (ff) to 158.2 ps (ss at 105 C) from ck2_logic's rise to
# the data bits. Since ck2 and ck4o also clock the edge stream's demux, the timing bench shows
# the words 2.2 ps later at ff and 3.3 ps later at ss 105 C, which gives 142.5 and 161.5 ps.
# The gearbox captures on the falling edge behind this block's own tree, whose latency the
# propagated clocks add. That leaves about 85 ps for setup and about 390 ps for hold.
set_input_delay -clock ck2 -min 142.5 [get_ports {d[*]}]
set_input_delay -clock ck2 -max 161.5 [get_ports {d[*]}]

# The gearbox loads packed_word only on the ck2 falling edge where ck_word falls, and ck_word
# rises two ck2 periods later to take it into rx_word, and the clock recovery's vote from it into
# cdr.step. The setup launch is moved back one ck2 period to that edge. The next word leaves a
# ck2 period after the capture edge at the earliest, so the hold check is moved to it, one ck2
# period after the capture. Without this the timer checks hold at the capture edge itself,
# against the word clock's divider and tree latency.
set gearbox_words [get_cells {packed_word* packed_edges*}]
set word_inputs [get_cells {rx_word* rx_edges* cdr.step*}]
set_multicycle_path 2 -setup -start -from $gearbox_words -to $word_inputs
set_multicycle_path 2 -hold -start -from $gearbox_words -to $word_inputs

# The edge samples leave the slice's demux beside the odd data bits, and the timing bench gives
# them the same margins into this block as the words, so they take the same delays
set_input_delay -clock ck2 -min 142.5 [get_ports {e[*]}]
set_input_delay -clock ck2 -max 161.5 [get_ports {e[*]}]

# The register port belongs to a host that runs on ck_word as it leaves this block, so its
# budgets, 40 % of the word period outside, count from the clock's arrival at that port
set host_budget [expr {0.4 * $word_period}]
set host_clock [list -clock ck_word -reference_pin [get_ports ck_word]]
set host_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set host_outputs [get_ports {reg_read_data[*] done calibrated cal_fail wait_timeout h1_fail
  lock_timeout cdr_locked cdr_timeout}]
set_input_delay {*}$host_clock -max $host_budget $host_inputs
set_input_delay {*}$host_clock -min 0 $host_inputs
set_output_delay {*}$host_clock -max $host_budget $host_outputs
set_output_delay {*}$host_clock -min 0 $host_outputs

# The DAC codes and unit enables and cal_short drive static analog inputs. The slicer DACs are
# not clocked, and the training waits several words after a change before it counts, so a code
# only has to settle within one word period. No hold check applies at a static input.
set analog_outputs [get_ports {code_pe* code_me* code_po* code_mo* code_ed* cal_short dac_*}]
set_max_delay $word_period -to $analog_outputs
set_false_path -hold -to $analog_outputs
# The interpolator lines and their complements get 900 ps from the word clock's edge at the ck2
# pin, because the clock recovery's delay counts their clock-to-output and the logic bench takes
# it as this bound. The word clock's divider and tree alone take about 620 ps at the slow corner,
# so a quarter of the word period (500 ps) failed at the placed design's timing gate.
set line_outputs [get_ports {pi_data_select* pi_data_thermometer* pi_edge_select*
  pi_edge_thermometer*}]
set_max_delay 900 -to $line_outputs
set_false_path -hold -to $line_outputs

# rst_n is asynchronous and is released through a two-stage synchroniser in each domain, so it
# keeps only a bound of one ck2 period to the synchronisers' clear pins
set_max_delay $ck2_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
