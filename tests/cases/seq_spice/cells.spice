* a two-cell library in the kit's form (output first, then inputs, then VDD VSS), for tests/test_seq_spice.py
.subckt inv Y A VDD VSS
Mp Y A VDD VDD pmos w=1u l=0.13u
Mn Y A VSS VSS nmos w=1u l=0.13u
.ends inv
.subckt nand2 Y A
+ B VDD VSS
.ends nand2
