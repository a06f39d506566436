* lira_ls: placeholder, not yet designed
.subckt lira_ls IN OUT OUTB VDDL VDDH GND
.ends lira_ls
