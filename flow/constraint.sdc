# ------------------------------------------------------------------------------
# constraint.sdc: timing of the wake-up sequencer
# ------------------------------------------------------------------------------

current_design pocna_wake

# ---- Clock -------------------------------------------------------------------
set period   10000.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]

# ---- Host ports --------------------------------------------------------------
set_input_delay  -clock clk -max $io_delay [get_ports {pd settle[*]}]
set_input_delay  -clock clk -min 0.0       [get_ports {pd settle[*]}]
set_output_delay -clock clk -max $io_delay [get_ports {en fs ready}]
set_output_delay -clock clk -min 0.0       [get_ports {en fs ready}]

# pd is the asynchronous reset of every register and also gates the outputs.
# Its release is synchronised inside, so it keeps a one-period bound on setup
# and recovery and has no hold or removal check.
set_max_delay -ignore_clock_latency -from [get_ports pd] $period
set_false_path -hold -from [get_ports pd]

# settle is set on pins and held while the channel runs, so it is bounded by
# one period like pd and has no hold check.
set_max_delay -ignore_clock_latency -from [get_ports {settle[*]}] $period
set_false_path -hold -from [get_ports {settle[*]}]

# ---- Derates -----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
