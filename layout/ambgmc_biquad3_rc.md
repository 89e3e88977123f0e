# Biquad 3 node wiring resistance

Nodes A (ap, an) and B (outp, outn) of biquad 3 run on 1.2 um met4 lines in a
band between the n-channel and p-channel halves of the block, and nothing else
runs in that band. Each slice joins a node line through a 0.6 um met3 trunk,
and the trunk reaches the devices over 0.4 um met2 tracks. In the banks, one
trunk a side feeds a met1 strap over every poly comb. The wiring of a node must
keep its series resistance times the node capacitance at w0 below 0.02 rad, so
that it adds little phase to the integrators.

## Method

The estimate takes the OTA output that lies farthest from the node's bank as
the source, because its current crosses the most wiring. Each segment between
that output and a capacitance counts with its resistance times the square of
the share of the node capacitance that lies beyond it. This is the effective
series resistance of an RC tree seen from its source. A segment that carries
its load along its length, such as a bank trunk with its combs, counts a third
of its resistance. A comb strap fed at distances a and b from its two ends
counts r (a^3 + b^3) / (3 (a + b)^2), where r is its resistance per um.

The sheet and via resistances are those of the kit's Magic technology file.

| Layer or cut | Resistance |
|---|---|
| met1, met2 | 0.125 ohm/sq |
| met3, met4 | 0.047 ohm/sq |
| via1 | 4.5 ohm a cut |
| via2, via3 | 3.41 ohm a cut |

Every node joint has at least two via2 cuts and, on a 1.2 um line, three via3
cuts.

## Capacitance

The device capacitance of node A is about 0.54 pF at code 0 and 1.43 pF at
code 15, which follows from the schematic f90 and the extracted wiring. The
bank holds 0.25 pF and 1.13 pF of it, and the OTA terminals the rest. Node B
holds CA/CB = 1.63 times less. The extracted wiring adds about 150 fF to each
half of node A and 83 fF to each half of node B.

## Node A

The source is xfb, at the right end of node A, and the worst side is an,
whose line lies farthest from the n-channel drains. The table holds the
segments at code 15.

| Segment | R | Share beyond | Effective R |
|---|---|---|---|
| xfb drain track, half of 7 um | 1.09 ohm | 0.97 | 1.04 ohm |
| via2, 2 cuts | 1.71 ohm | 0.97 | 1.62 ohm |
| trunk to the line, 14 um | 1.11 ohm | 0.97 | 1.05 ohm |
| via3, 3 cuts | 1.14 ohm | 0.97 | 1.08 ohm |
| line to xfw, 36 um | 1.41 ohm | 0.95 | 1.26 ohm |
| line to xq, 30 um | 1.18 ohm | 0.91 | 0.98 ohm |
| line to bank A, 19 um | 0.76 ohm | 0.82 | 0.51 ohm |
| bank A via3, trunk, combs and straps | 4.09 ohm | 0.75 | 2.32 ohm |
| other slices and the line beyond the bank | | | 0.07 ohm |
| Total | | | 9.9 ohm |

The ap side reaches 9.7 ohm. Its trunks are shorter, and its line runs 108 um
from xfb to the bank, against 85 um on an.

## Node B

The source is xfw, at the left end of node B, and the worst side is outn. At
code 15 the drain track, via2, trunk and via3 of xfw give 4.3 ohm, the line to
xfb and bank B 2.2 ohm, and bank B's via3, trunk, combs and straps 2.4 ohm,
for 8.9 ohm in all.

## Results

w0 is the extracted f90 of biquad 3 at tt.

| Node | Code | C | w0 | Effective R | R C w0 |
|---|---|---|---|---|---|
| A | 0 | 0.69 pF | 2 pi 374 MHz | 7.7 ohm | 0.012 rad |
| A | 15 | 1.57 pF | 2 pi 164 MHz | 9.9 ohm | 0.016 rad |
| B | 0 | 0.42 pF | 2 pi 374 MHz | 6.4 ohm | 0.006 rad |
| B | 15 | 0.96 pF | 2 pi 164 MHz | 8.9 ohm | 0.009 rad |

Node A at code 15 leaves the least margin. The bank trunk and the joints at
the driving OTA carry most of its resistance, so widen those first if you
lengthen node A. A 0.8 um line would raise node A to 0.020 rad at code 15.

The figures are for the finger table with nv_bq3a = 11 and nv_bq3b = 7. When
you change the table, `make gds` prints the bus length of each node, and the
node line adds 0.039 ohm for each um of length.
