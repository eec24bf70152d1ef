# tafgrid netgen setup: a cell's compiler netlist against its reference netlist.
#
# Both netlists call the kit subcircuit npn13G2 (ports c b e bn) and define it nowhere.
# netgen 1.5.321 then makes npn13G2 a placeholder cell: a black box with 4 pins, named 1 2 3 4
# after the order of the first call. A call with another pin count fails the match.
#
# Not used: the kit's ihp-sg13g2_setup.tcl. It deletes the Nx and Ny properties of npn13G2 and
# enables parallel merging, so Nx=10 against Nx=4 reads "Circuits match uniquely." there.
#
# Rules here:
#   pins      no pin of npn13G2 is permuted; c and e of an HBT are not interchangeable.
#   parallel  no merging; m=2 is two instances in both netlists, counted one for one.
#   Nx        compared exactly: netgen compares each parameter of a placeholder instance with
#             cutoff 0 %, and reports a difference as "Property errors were found."

permute default
property default
property parallel none
