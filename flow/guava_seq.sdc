# ============================================================================
# guava_seq.sdc    Timing constraints of the sequencer
# ============================================================================

current_design guava_seq

# ---------------------------------------------------------------- clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ---------------------------------------------------------------- ports
# en and rst_n reach the flops only through their asynchronous clear. The
# synchroniser takes en, and while awake is low every D input holds its
# cleared value, so the release of the clear has no timing path to meet.
set_false_path -from [get_ports {en rst_n}]

set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {ready settle}]
set_load 0.01 [get_ports {ready settle}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
