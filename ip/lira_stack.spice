* lira_stack: placeholder, not yet designed
.subckt lira_stack X S GR1 GR2 GR3 GG1 GG2 GG3 GND
.ends lira_stack
