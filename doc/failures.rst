Design failures
===============

Each note gives what failed, why, and what changed. They are in the order in which they were met.

Cell latches left unpowered by a long instance line
---------------------------------------------------

The first whole-macro operating point put both storage nodes of every cell at about 50 mV, with vvss at 45 mV.
The array level then had 101 ports, and ngspice turned the node ``vdd`` on that instance line into a new node
named ``{vdd}``, because a parameter of the same name exists. Instance lines of 97 nodes were read correctly in
a small test, and lines of 102 were not. The array level was dropped, so the sixteen rows now sit directly in
cam16x16, and every subcircuit keeps well under 90 ports.
