# lira_seq's pins along the middle of its top edge, away from the power ring's corners and its ties at
# the die's sides (a run with the pins free put CHIP on Metal3 beside a VDD shape at the left edge, and
# the detailed router took 161 s of its 174 s to clear that one spacing violation)
set_io_pin_constraint -pin_names {CHIP TEST STEP RST_N ON_A ON_B HIZ TAP_A TAP_B} -region top:25-85
