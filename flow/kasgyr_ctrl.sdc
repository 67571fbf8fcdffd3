# ---------------------------------------------------------------------------
# kasgyr_ctrl.sdc    controller clock and port constraints
# ---------------------------------------------------------------------------
current_design kasgyr_ctrl

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------
set period 20.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Drivers and loads
# ---------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
set_input_delay -clock clk -max [expr {0.20 * $period}] [get_ports pd]
set_input_delay -clock clk -min 0.0                     [get_ports pd]

# pd comes straight from the pin with no relation to clk. Its rise resets the
# registers at once and its fall reaches the gated registers only through the
# two-flop synchroniser, so a removal check against clk proves nothing.
set_false_path -hold -from [get_ports pd]

# por_n comes from the power-on reset cell and only resets, like pd's rise,
# and the wake-up after its release waits for a fall of pd.
set_false_path -from [get_ports por_n]

# The head code and the gain setting are static while the macro reads.
# Their latches are transparent only while pd is high, and the held lines go
# straight to the head bias and the second stage.
set_false_path -from [get_ports {imr[*] gsel}]
set_false_path -to   [get_ports {imr_held[*] gsel_held}]

# pd_analog is the registers' reset, made of pd, por_n and the arm latch, and
# only the analog blocks' power-down reads it.
set_false_path -to   [get_ports pd_analog]

# comp comes from the comparator that strobe clocks, so it moves only after
# the strobe register, its buffer and a decision of at least a few hundred
# picoseconds. It is read one cycle after strobe and settles within 3 ns, so
# half a period covers the decision and the wiring with margin.
set_input_delay -clock clk -max [expr {0.50 * $period}] [get_ports comp]
set_input_delay -clock clk -min 0.5                     [get_ports comp]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
set outputs [all_outputs]

set_output_delay -clock clk -max [expr {0.20 * $period}] $outputs
set_output_delay -clock clk -min 0.0                     $outputs
