* Two kit devices, parameters on continuation lines, a shorted dummy, and .end.
.subckt pair C B E VSS
XQ1 C B E VSS npn13G2
+ Nx=4
XR1 E VSS VSS rppd
+ w=1u l=4u
XDUM VSS VSS VSS VSS npn13G2 Nx=4
.ends pair
.end
