* written for tests/test_voltages.py: the top level of a bench, with the instance that is judged
.include "cells.spice"
vdd vdd 0 1.8
vss vss 0 0
vhv vhv 0 3.3
xload out vdd vss fixture_load
xdut in s out
+ vdd vhv vss fixture_cell
.end
