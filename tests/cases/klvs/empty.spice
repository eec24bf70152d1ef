* No subcircuit at all.
