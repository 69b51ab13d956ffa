# ---------------------------------------------------------------------------
# whamult_cal.sdc  constraints of the calibration logic
# ---------------------------------------------------------------------------

set period 1000.0

# ---------------------------------------------------------------- clock
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drivers and loads
# COMP comes from the latch's output inverter (1 um NMOS, 2 um PMOS), the
# other inputs from the pins.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports COMP]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK RST_N EN RECAL}]

# TRIM and CAL drive the inverters of the DAC, switches, preamplifier and
# latch (under 10 fF of gate), plus their wires. CAL_DONE leaves at a pin.
set_load 0.020 [get_ports {TRIM[*] CAL}]
set_load 0.050 [get_ports CAL_DONE]

# ---------------------------------------------------------------- comparator
# The latch decides on the falling edge and holds COMP until the next one.
set_input_delay -clock clk -clock_fall -max [expr {0.05 * $period}] [get_ports COMP]
set_input_delay -clock clk -clock_fall -min 0.0                      [get_ports COMP]

# ---------------------------------------------------------------- recalibration
# RECAL is a slow level from the pin, timed as an input that settles within
# half a period of a rising edge. A change closer to an edge shifts one
# interval by a cycle at most, because RECAL feeds the interval counter alone.
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports RECAL]
set_input_delay -clock clk -min 0.0                     [get_ports RECAL]

# ---------------------------------------------------------------- outputs
# The DAC and the switches settle for 1.5 us after each rising edge, so the
# code must reach them within 2 % of the period.
set output_budget [expr {0.02 * $period}]
set outputs [get_ports {TRIM[*] CAL CAL_DONE}]
set_output_delay -clock clk -max [expr {$period - $output_budget}] $outputs
set_output_delay -clock clk -min 0.0                              $outputs

# ---------------------------------------------------------------- reset
# RST_N and EN are asynchronous to CLK, and either one low clears every
# register. The first edge after release moves only cycle[0], so a release
# near an edge costs at most one settling cycle. The bound keeps the release
# skew across the registers small, and removal is not checked.
set reset_ports [get_ports {RST_N EN}]
set_input_delay -clock clk 0.0 $reset_ports
set_max_delay -ignore_clock_latency 10.0 -from $reset_ports
set_false_path -hold -from $reset_ports
