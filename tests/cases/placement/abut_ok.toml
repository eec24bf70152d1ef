# A tile that compiles: two hbt_pairs side by side, the right one mirrored (MY), so that the
# right-edge ports CB, BB, EB of xa face those of xb on Metal2 and join by abutment.
[tile]
name = "abut"
grid_um = 5.0
ports = ["ca", "ba", "ea", "cb", "bb", "eb", "ca2", "ba2", "ea2", "VSS"]

[[place]]
inst = "xa"
cell = "hbt_pair"
at = [0, 0]
nets = { CA = "ca", CB = "cb", BA = "ba", BB = "bb", EA = "ea", EB = "eb", VSS = "VSS" }

[[place]]
inst = "xb"
cell = "hbt_pair"
at = [19, 0]
orient = "MY"
nets = { CA = "ca2", CB = "cb", BA = "ba2", BB = "bb", EA = "ea2", EB = "eb", VSS = "VSS" }

[[strap]]
net = "VSS"
layer = "Metal3"
from = "xa.VSS"
to = "xb.VSS"
