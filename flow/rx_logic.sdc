# rx_logic timing constraints (ps, fF)

set refclk_period 10000
set sym_period 500

# clocks
create_clock -name refclk -period $refclk_period [get_ports refclk]
create_clock -name sym_clk -period $sym_period [get_ports sym_clk]

# The divider counts on the falling edge of sym_clk, so word_clk rises and
# falls on falling edges of its master (edges 2, 6 and 10). The clock is made on
# the output port, after the divider's register and buffer, because the tree
# builder crashes on a generated clock at a divider's own output.
create_generated_clock -name word_clk -source [get_ports sym_clk] -edges {2 6 10} [get_ports word_clk]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
set_clock_transition 20 [get_clocks {refclk sym_clk}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set driver [get_full_name [lindex [get_lib_cells */BUFx2_ASAP7_75t_*] 0]]
set_driving_cell -lib_cell [lindex [split $driver /] end] -pin Y [all_inputs]
set_load 2 [all_outputs]

# symbols from demux4
# sym changes about 11 ps before the rising edge of sym_clk and holds for a
# whole period, so it is captured on the falling edge. Counted from that edge
# it changes 239 ps later; we allow 40 ps more for the corners and 40 ps less
# for the spread of the demux's delays.
set sym_ports [get_ports {sym[*]}]
set_input_delay -clock sym_clk -clock_fall -max 280 $sym_ports
set_input_delay -clock sym_clk -clock_fall -min 200 $sym_ports

# register port
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock refclk -max 2000 $register_inputs
set_input_delay -clock refclk -min 0 $register_inputs
set_output_delay -clock refclk -max 2000 [get_ports {reg_rdata[*]}]
set_output_delay -clock refclk -min 0 [get_ports {reg_rdata[*]}]

# The flops take rst_n as an asynchronous clear, so its release must come
# synchronously with refclk; it is timed as a refclk input (recovery, removal).
set_input_delay -clock refclk -max 2000 [get_ports rst_n]
set_input_delay -clock refclk -min 0 [get_ports rst_n]

# analog controls and status, all straight from refclk flops
set control_outputs [get_ports {bias_en term_en cdr_en hold_code[*] eq[*] cal trim_ab[*] trim_bc[*] trim_ca[*] lock cal_fail}]
set_output_delay -clock refclk -max 2000 $control_outputs
set_output_delay -clock refclk -min 0 $control_outputs

# The comparators' sense outputs are asynchronous to refclk and each enters
# the first flop of its own synchroniser. A bound of one sym_clk period keeps
# the route from the port short; there is no hold relation to check.
set sense_ports [get_ports {sense_ab sense_bc sense_ca}]
set_input_delay -clock refclk 0 $sense_ports
set_max_delay -ignore_clock_latency $sym_period -from $sense_ports
set_false_path -hold -from $sense_ports

# words to the receiver on word_clk
# word, word_valid and word_error load only on the falling edge of sym_clk at
# which word_clk falls, so they are stable for half a word either side of its
# rising edge. The timer would take the sym_clk edge just before that rising
# edge as the launch: we move the setup launch back one sym_clk period and the
# hold launch forward, to the edges at which the outputs really change.
set word_outputs [get_ports {word[*] word_valid word_error}]
set_output_delay -clock word_clk -max 100 $word_outputs
set_output_delay -clock word_clk -min -100 $word_outputs
set_multicycle_path -setup -start 2 -from [get_clocks sym_clk] -to [get_clocks word_clk]
set_multicycle_path -hold -start 3 -from [get_clocks sym_clk] -to [get_clocks word_clk]

# word aligner
# The aligner's offset changes only while it hunts and is read only at the end
# of a word, at least four falling sym_clk edges later, so paths from it have
# four periods.
set offset [get_cells word_aligner.offset*]
set_multicycle_path -setup 4 -from $offset
set_multicycle_path -hold 3 -from $offset

# PRBS7 checker
# Every register of the checker loads only on boundary, one falling sym_clk
# edge in four, so the paths among them (the error count and the word count)
# have four periods. Paths into the checker from the aligner, the divider and
# the synchroniser keep one.
set checker [get_cells prbs7_checker.*]
set_multicycle_path -setup 4 -from $checker -to $checker
set_multicycle_path -hold 3 -from $checker -to $checker

# crossings between refclk and the recovered clock
# word_clk clocks no register here, only the word outputs, so every crossing
# is between refclk and sym_clk.
# Single bits cross through two-flop synchronisers (check_start, lock, check
# done, sync found). The multi-bit values that cross (the word count of a check
# and its error count) are frozen by the logic long before the far side reads
# them. The bound of one sym_clk period keeps the skew between bits small; hold
# has no meaning between unrelated clocks.
set_max_delay -ignore_clock_latency $sym_period -from [get_clocks refclk] -to [get_clocks sym_clk]
set_max_delay -ignore_clock_latency $sym_period -from [get_clocks sym_clk] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks refclk] -to [get_clocks sym_clk]
set_false_path -hold -from [get_clocks sym_clk] -to [get_clocks refclk]

# The word count of a check is loaded as training starts and held until it
# ends, long before the checker first reads it, so it gets a whole word.
set_max_delay -ignore_clock_latency [expr {4 * $sym_period}] -from [get_cells registers.check_words*] -to $checker

# The word path's asynchronous clear comes from a refclk flop. It is released
# one refclk cycle before cdr_en rises, while the one-shot is held precharged,
# so sym_clk is stopped and no recovery or removal check applies.
set_false_path -from [get_clocks refclk] -to [all_registers -async_pins -clock sym_clk]
