# ----------------------------------------------------------------------------
# constraint.sdc   timing of tw_debounce at 50 MHz
# ----------------------------------------------------------------------------

current_design tw_debounce

# ---------------------------------------------------------------- clock
set period 20.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition 0.1 [get_ports clk]

# ---------------------------------------------------------------- decisions
# HI and LO settle within the decision delay after the rising edge, at
# most 4 ns at 5 mV overdrive at the worst corner, and the debounce samples
# them on the falling edge. A smaller overdrive resolves later, at the
# latch's regeneration rate, so a decision inside the setup window of the
# falling edge needs an overdrive of femtovolts, where either answer is
# correct, so it is not constrained.
set_input_delay -clock clk -max 4.0 [get_ports {hi lo}]
set_input_delay -clock clk -min 0.0  [get_ports {hi lo}]
set_input_transition 0.2 [get_ports {hi lo pd}]

# ---------------------------------------------------------------- power-down
# PD sets and clears every register asynchronously. At its release each
# register but the first stage of the two synchronisers and of the decision
# delay already holds its reset value at D, and those first stages are
# ignored for the settling decisions, so only a delay bound is kept, and no
# hold or removal check. The same bound covers PD into the clock gate's
# input, which it holds high.
set_max_delay 10.0 -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# ---------------------------------------------------------------- selects
# SEL_HI and SEL_LO are static, asynchronous to CLK, and pass a two-stage
# synchroniser, so their paths are not timed.
set_false_path -from [get_ports {sel_hi[*] sel_lo[*]}]

# ---------------------------------------------------------------- LOS
set_output_delay -clock clk -max 5.0 [get_ports los]
set_output_delay -clock clk -min 0.0 [get_ports los]
set_load 0.02 [get_ports los]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
