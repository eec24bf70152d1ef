* A call of a model with no rule in the converter.
.subckt pair A B
X1 A B mystery_device w=1u
.ends pair
