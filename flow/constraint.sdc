# illstore sequencer: clocks, ports, crossings and derate for the ORFS flow (flow/run.sh) and its report.
# Units: ns and pF (sg13g2_stdcell Liberty).

current_design sequencer

# CLOCKS
# CLKW writes at 40 MS/s; CLKR scans the record at 2 MHz. They come from unrelated sources.
set clkw_period 25.0
set clkr_period 500.0
create_clock -name clkw -period $clkw_period [get_ports clkw]
create_clock -name clkr -period $clkr_period [get_ports clkr]

# Once the tree is built (the flow's POST_CTS_TCL sets ::clock_tree_built and reads this file again),
# time with the tree's own latency.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ON-CHIP VARIATION: 5% early and late on cells and nets, both clocks and data.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# TRIG and START come from the host with no relation to either clock; each goes into a 2-flop
# synchroniser. They are timed as if launched by CLKW, the faster clock, with 20% of its period spent
# outside, so their wires to the first synchroniser stage stay short; into the CLKR stages that is a
# crossing, bounded below.
set in_delay [expr {0.2 * $clkw_period}]
set_input_delay -clock clkw $in_delay [get_ports {trig start}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {trig start}]

# Outputs go to the macro's level shifters (a few fF each), 20% of their own clock's period outside.
set_output_delay -clock clkw [expr {0.2 * $clkw_period}] [get_ports {we[*]}]
set_output_delay -clock clkr [expr {0.2 * $clkr_period}] [get_ports {csel[*] rsel[*] endout ptr[*]}]
set_load 0.01 [all_outputs]

# CROSSINGS
# CLKW to CLKR: stopped into its synchroniser, pointer into read_pointer (loaded while it is static,
# two CLKR edges after stopped rose), and TRIG and START into their CLKR synchronisers. CLKR to CLKW:
# done and reset_flag into their synchronisers. The clocks are asynchronous, so no edge relation
# holds; but a clock group or a false path would leave these wires unbounded. Each crossing is
# instead held to one CLKW period of data path, clock latency aside: a synchroniser then sees a change
# within one sampling period, and every pointer bit settles within 25 ns of its last change, far
# inside the 1 us between stopped rising and read_pointer loading. Hold between asynchronous clocks
# has no meaning (the synchroniser resolves whichever edge it sees), so it is not checked there.
set_max_delay -ignore_clock_latency -from [get_clocks clkw] -to [get_clocks clkr] $clkw_period
set_max_delay -ignore_clock_latency -from [get_clocks clkr] -to [get_clocks clkw] $clkw_period
set_false_path -hold -from [get_clocks clkw] -to [get_clocks clkr]
set_false_path -hold -from [get_clocks clkr] -to [get_clocks clkw]
