# Biquad 3 node wiring resistance

Nodes A (ap, an) and B (outp, outn) of biquad 3 run on the bus between the
n-channel and p-channel halves of the block. Each node line is 4 um of met2,
each node trunk 1.6 um of met3, and each node track in a row 0.6 um of met2.
Bank A sits between xv2i and xq, in the middle of node A. The wiring of a node
must keep its series resistance times the node capacitance at w0 below
0.02 rad, so that it adds little phase to the integrators.

## Estimate

The estimate follows the longest run of each node. It starts at the farthest
finger contact at one end and passes through its row track, its trunk and the
bus line to the trunk and track at the far end. The via1, mcon and licon of a
single finger are left out, because each carries only that finger's current.
Parallel paths are ignored, so the figure is an upper bound. The sheet and via
resistances are those of the kit's Magic technology file: met2 0.125 ohm/sq,
met3 0.047 ohm/sq and via2 3.41 ohm per cut. Where a trunk meets a track, 4
via2 cuts are drawn, and 40 cuts where it meets a node line.

| Part of the run | Node A (ap) | Node B (outn) |
|---|---|---|
| Row tracks, 0.6 um met2 | 6.7 um in xcma and 5.6 um in xfb, 2.52 ohm | 7.5 um in xcmb and 5.6 um in xfw, 2.68 ohm |
| Trunks, 1.6 um met3 | 24.9 um and 36.9 um, 1.81 ohm | 36.3 um and 25.5 um, 1.82 ohm |
| via2 at both trunks | 1.88 ohm | 1.88 ohm |
| Bus line, 4 um met2 | 232.5 um, 7.27 ohm | 126.0 um, 3.94 ohm |
| Total | 13.5 ohm | 10.3 ohm |

The an line's longest run ends in bank A instead, through 13.8 um of track and
a 65.8 um trunk, and reaches 13.3 ohm. Each bank row is tapped by two trunks a
side, so no varactor gate lies farther than 13.8 um of track from a trunk.
The outp line reaches 10.1 ohm through bank B.

## Results

The capacitance of node A is about 0.45 pF at code 0 and 0.95 pF at code 15.
Node B follows from Q = (Gm/Gq) sqrt(CA/CB) with Gq/Gm = kq3 = 1.25 and
Q = 1.02, which gives CA/CB = 1.63.

| Node | R | Code | C | w0 | R C w0 |
|---|---|---|---|---|---|
| A | 13.5 ohm | 0 | 0.45 pF | 2 pi 400 MHz | 0.015 rad |
| A | 13.5 ohm | 15 | 0.95 pF | 2 pi 190 MHz | 0.015 rad |
| B | 10.3 ohm | 0 | 0.28 pF | 2 pi 400 MHz | 0.007 rad |
| B | 10.3 ohm | 15 | 0.58 pF | 2 pi 190 MHz | 0.007 rad |

The figures are for the finger table with nv_bq3a = 11 and nv_bq3b = 7. When
you change the table, `make gds` prints the bus length of each node, and the
bus line adds 0.031 ohm for each um of length.

## Wiring capacitance

The extraction puts 406 fF of wiring capacitance on ap, 96 fF of it to an.
The capacitance between the two sides counts twice for the differential
signal, so each half of node A sees about 500 fF more than the schematic, and
each half of node B about 300 fF more. This lowers w0 but leaves R C w0
nearly as it is, because w0 falls as the capacitance rises. Most of it lies in
the banks, where every 0.8 um varactor finger has its own poly head, and every
pair of fingers a contact and a strap. Node wiring at the former widths
(0.3 um lines and tracks, 0.4 um trunks) carries about a quarter less, at nine
times the resistance.
