# Sizes read by sizes_ok.toml and sizes_missing_key.toml (a test input, not the mixer's sizes).
[gm]
nx = 4
