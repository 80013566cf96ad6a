* Known capacitors and resistors for tests/test_capacitance.py
*
* Every element sits between two driven nodes, so the charge of each edge follows by hand from the
* levels alone. The resistors make a rise draw more or less than a fall, by the level of the other pin.

.subckt capacitance_network A B VDD VSS
ca A VSS 2f
ra A VSS 1meg
rab A B 3meg
cb B VSS 1f
rb B VDD 2meg
.ends capacitance_network
