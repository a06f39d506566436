* lira_drv: placeholder, not yet designed
.subckt lira_drv IN INB GR1 GR2 GR3 GG1 GG2 GG3 VDDH GND
.ends lira_drv
