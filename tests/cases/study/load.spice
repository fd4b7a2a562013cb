* one resistor between two pins
.subckt load a b
R1 a b 1k
.ends
