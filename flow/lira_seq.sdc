current_design lira_seq
create_clock -name chip -period 10 [get_ports CHIP]
