* A resistor card, which the converter does not read.
.subckt pair A B
R1 A B 1k
.ends pair
