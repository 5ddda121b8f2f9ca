# davit_logic: timing constraints for the OpenROAD flow (flow/run.sh).
# Times in ns. One clock domain: clk is the delayed reference from the delay line's own
# clock driver; the decision flop samples `late` on its falling edge.

current_design davit_logic

# 160 MHz: the bench clock that drives the sensor and the reference channel.
set clk_period 6.25
create_clock -name clk -period $clk_period [get_ports clk]

# The specification's 5 % on-chip variation, on cell and net delays alike.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports are driven and loaded as on the die: the arbiter's SR latch, the line's clock
# driver and the chip's control logic are small gates (a buf_4 stands for them), and each
# code bit drives the input of one switch driver in the delay line's array (10 fF: its
# gate and a short wire).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# late: the arbiter (spice/pd.spice) decides on the rising edge of the delayed reference,
# which also makes clk, and its NAND SR latch holds the decision until the next rising
# edge. It resolves in 0.2 ns; 1.0 ns more covers the skew between the line's output
# stage and its clock driver and a slow (near-tie) resolution. The latch can flip right
# at the rising edge, so the earliest change is at the edge (-min 0). Captured on the
# falling edge, half a period (3.1 ns) after the decision.
set_input_delay -clock clk -max 1.2 [get_ports late]
set_input_delay -clock clk -min 0.0 [get_ports late]

# preset_n, ovr_en, ovr_code: slow controls from the chip, asynchronous to clk (set by
# software or at power-up, held for many clock periods). No edge relation exists, so no
# input delay against clk is true: each path is bounded instead. One clock period from
# port to register keeps the eight override lines and the preset's release within one
# clock edge of each other across the accumulator's flops; hold and removal cannot be
# met against an unrelated edge and are not checked (the override is held for many
# periods, the preset's release is at power-up). ovr_en and ovr_code also reach code
# through the override mux (an override acts without a clock): that path is bounded alike,
# less code's output budget below.
set async_ins [get_ports {preset_n ovr_en ovr_code[*]}]
set_max_delay $clk_period -ignore_clock_latency -from $async_ins
set_false_path -hold -from $async_ins

# code: drives the delay line's switch drivers. The edge that clocks the logic has left the
# line (clk comes from its end); the next reference edge enters the line T - D later, D the
# line's delay at the present code: at most 3.9 ns at the slow corner (architecture), so
# 2.35 ns. Less about 0.3 ns for the switch drivers and the array to settle, the code must
# be at the port 2.0 ns after clk's edge at the port (clock tree included): -max is the
# rest of the period. -min 0: no edge is inside the line when the code moves, so any
# positive clock-to-output delay is safe.
set code_budget 2.0
set_output_delay -clock clk -max [expr {$clk_period - $code_budget}] [get_ports {code[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*]}]

# upd: a strobe to the chip's logic, which samples the code while upd is high (code stable
# 4 periods on each side of upd's rise). Half a period for the consumer's own wiring and
# setup is ample.
set_output_delay -clock clk -max [expr {$clk_period / 2.0}] [get_ports upd]
set_output_delay -clock clk -min 0.0 [get_ports upd]

