# Error case: not TOML: a table header is never closed.
[tile
name = "x"
