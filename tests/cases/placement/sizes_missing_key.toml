# Error case: xr reads sizes.gm.nx_quad, which sizes_case.toml does not hold.
[tile]
name = "sz"
grid_um = 5.0
ports = ["CA", "CB", "BA", "BB", "EA", "EB", "VSS"]
sizes = "sizes_case.toml"

[[place]]
inst = "xr"
cell = "hbt_pair"
at = [0, 0]
params = { nx = "sizes.gm.nx_quad", m = 1 }
nets = { CA = "CA", CB = "CB", BA = "BA", BB = "BB", EA = "EA", EB = "EB", VSS = "VSS" }
