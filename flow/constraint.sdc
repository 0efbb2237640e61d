# ==================================================================================================
# constraint.sdc -- test register timing at the wafer-sort tester's pins
# ==================================================================================================
# Read by the stock OpenROAD flow at every step and, with the routed parasitics, by flow/run.py at
# the slow and at the fast corner alone. Times in ns, capacitances in pF (sky130_fd_sc_hd Liberty).
# In test mode the tester supplies the rail at 1.8 V; the flow's corners are ss -40 C 1.60 V and
# ff -40 C 1.95 V.
current_design testreg

# ---- Clock ---------------------------------------------------------------------------------------
# SCK at 25 MHz. A wafer-sort tester's digital channels go faster, but SCK, SDI and TEST reach the
# register through probe needles and weak pull-downs with edges of a few ns (the transistor-level
# readback bench drives 5 ns edges), and a setting is 5 bits, so the shift never limits test time:
# 40 ns keeps a 5 ns edge within an eighth of the period.
set period        40.0
create_clock -name SCK -period $period [get_ports SCK]
# Tester edge placement and channel-to-channel skew, beside the tree's own skew.
set_clock_uncertainty -setup 0.25 [get_clocks SCK]
set_clock_uncertainty -hold  0.05 [get_clocks SCK]

# ---- Derate --------------------------------------------------------------------------------------
# 5% on every cell and net delay, early and late, at both corners (no on-chip variation tables).
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Ports ---------------------------------------------------------------------------------------
# Budgets count from SCK at the pin, where the tester sets its edges. The tester owns 40% of the
# period on each side (its edge placement, the probe card's flight and its strobe), the register the
# middle 20% (8 ns), which also bounds TEST's combinational path to OPEN, FORCE and SEL_*.
# -min 0: the tester may move SDI and TEST on the very edge of SCK that samples them, so the
# register must hold with no help from the tester; and an output may change right after that edge.
set io_share      0.4
set data_in       [get_ports {SDI TEST}]
set data_out      [get_ports {SDO OPEN FORCE SEL_VT SEL_VFB SEL_VBN SEL_VA}]
# TEST is also the flip-flops' asynchronous clear. The tester releases it like SDI, against SCK, so
# its release is timed by the recovery (max) and removal (min) checks of the flip-flops.
set_input_delay   -clock SCK -max [expr {$io_share * $period}] $data_in
set_input_delay   -clock SCK -min 0.0                          $data_in
set_output_delay  -clock SCK -max [expr {$io_share * $period}] $data_out
set_output_delay  -clock SCK -min 0.0                          $data_out

# Tester edges at the pins, held to the cells' Liberty limit (max_transition 1.5 ns); slower edges
# are the transistor-level readback bench's.
set_input_transition 1.5 [all_inputs]
# Loads, as the top level estimates them: SDO a pad (50 fF) and 100 um of metal2 (8 fF); OPEN,
# FORCE and SEL_* 12 fF of wire and the gates of their switches.
set_load          0.060 [get_ports SDO]
set_load          0.020 [get_ports {OPEN FORCE SEL_VT SEL_VFB SEL_VBN SEL_VA}]
