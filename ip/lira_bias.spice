* lira_bias: placeholder, not yet designed
.subckt lira_bias ON ONB HIZ HIZB TAP TAPB B VDDH GND
.ends lira_bias
