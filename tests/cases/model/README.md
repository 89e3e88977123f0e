# Model test cases

`ideal_cells.spice` defines every subckt that the characterisation deck instantiates, built from ideal elements, so each fitted value has a known answer. Run it with `header.spice` (vdd 1.8 V, 27 C) and `cells/ambgmc_sizes.spice`. The bias cell holds vcm at 1.1 V and the Gm loop is a set of resistors to vss.

| Cell | Element | Value |
|---|---|---|
| ambgmc_ota | Gm per unit k | 1.2 mS |
| ambgmc_ota | output conductance per side, per unit k | 7 uS |
| ambgmc_ota | input and output capacitance per side, per unit k | 30 fF, 50 fF |
| ambgmc_ota | third-order coefficient c3 | -2 /V2 |
| ambgmc_ota | pole fp (1 ohm and 1/(2 pi fp) on node x) | 2 GHz |
| ambgmc_cmfb | sense capacitance per side, per unit n | 8 fF |
| ambgmc_bank | capacitance per side at code N | wunit (30 fF + 6 fF N) |

The bank also carries a 400 fF `cwirep` line on p, which the characterisation must drop. The tests change the `ota_gm` line to double Gm and the `ota_sign` line to swap the outputs, which must be rejected. They also set the input capacitance 10% high on inp and 10% low on inn, and the fit must return the mean of the two sides, and they break a resistor of the bank so that only the bank deck fails.

`ideal_nodeset.spice` stands in for the bench's operating point hints. It holds `.nodeset` lines on bias nets that the ideal cells have, one of them continued on a `+` line, and the `tnode` parameter, which the characterisation deck sets to the run's temperature.

`wiring_cells.spice` is a small chain with wire capacitors on the biquads, the banks and the chain output. Its node B bank in biquad 1 is turned round and its bank wires differ per side (6 fF on p, 4 fF on n), so the result shows whether each wire follows its instance.
