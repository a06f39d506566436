* lira_tap: placeholder, not yet designed
.subckt lira_tap X S FORCE SENSEP SENSEN EN ENB VDDH GND
.ends lira_tap
