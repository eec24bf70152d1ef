# Error case: the c1 strap ends on xquad.OUTP, which carries net OUTP.
[tile]
name = "two"
grid_um = 5.0
ports = ["BA", "BB", "EA", "EB", "VSS", "OUTP", "OUTN", "LOP", "LON"]

[[place]]
inst = "xgm"
cell = "hbt_pair"
at = [0, 0]
orient = "R0"
nets = { CA = "c1", CB = "c2", BA = "BA", BB = "BB", EA = "EA", EB = "EB", VSS = "VSS" }

[[place]]
inst = "xquad"
cell = "switch_quad"
at = [0, 5]
orient = "R0"
nets = { OUTP = "OUTP", OUTN = "OUTN", LOP = "LOP", LON = "LON", EA = "c1", EB = "c2", VSS = "VSS" }

[[strap]]
net = "VSS"
layer = "Metal3"
from = "xgm.VSS"
to = "xquad.VSS"

[[strap]]
net = "c1"
layer = "Metal3"
from = "xgm.CA"
to = "xquad.OUTP"
first = "v"

[[strap]]
net = "c2"
layer = "Metal4"
from = "xgm.CB"
to = "xquad.EB"
first = "v"
