# Slice template

Every slice of the dp library is drawn in the same frame. A one-bit slice is one bit pitch P = 7.82 um wide and H = 4.08 um tall. The nfet row fills the lower half, and the pfet row sits in the n-well that covers the upper half. Gate contacts in both rows face the CLK line, which runs through the middle of every slice. VSS runs along the bottom edge and VDD along the top, so rows stack upward with every second row flipped about x and neighbouring rows sharing a rail.

A row is dp_clkdrv, dp_tapend, then groups of at most three bits, each closed by a dp_tapend. Every generator reads the numbers below from slices/template.tcl, which stops on any number that is off the 0.005 um manufacturing grid.

## Frame

Tracks are those of sky130_fd_sc_hd, counted from the slice's lower left corner: met1 at y = 0.17 + i x 0.34, met2 at x = 0.23 + k x 0.46 and met3 at y = 0.34 + j x 0.68.

| quantity | value | reason |
|---|---|---|
| bit pitch P | 7.82 um | 23 met1 tracks of 0.34 um and 17 met2 tracks of 0.46 um, so the met2 pins of every bit fall on the block's met2 tracks |
| slice height H | 4.08 um | 12 x 0.34 and 6 x 0.68, so a row flipped about x keeps its met1 and met3 tracks (a pin on met3 track y = 1.02 lands on 7.14 = 0.34 + 10 x 0.68 in the flipped row above) |
| rails | met1, 0.26 um inside each edge | the met1 landing of M1M2_PR (0.32 x 0.26) fits on a rail. Flipped rows share a 0.52 um rail |
| rail mcon | centre 0.18 um from the edge | mirrored rows put two rail mcons face to face, and 2 x 0.095 um of clearance gives the 0.19 um mcon spacing. The rail is widened to 0.295 um over 0.29 um around each one to enclose it |
| n-well | y = 2.04 (H/2) to the top edge, full width | wells merge across bits and across rows that share VDD |
| CLK line | met1, 0.28 um wide, centred on y = 1.53 (met1 track 4) | abuts end to end through every slice of a row, and a via1 fits on it |
| signal pin | met2 pad 0.28 x 0.37 um centred on a met2 and a met3 track | the pad is the met2 landing of M2M3_PR, so a via2 fits on every pin |
| pin stack | mcon (0.17), met1 pad 0.32 x 0.26, via1 drawn 0.26 (one 0.15 cut) | carries a pin down to li1 |
| nfet row origin | y = 0.195 | puts the gate contact of a W 0.42 nfet at y = 1.02, on met3 track 1, so an input pin stack sits right over its gate |
| pfet row origin | y = 2.04 | the generator draws its own n-well down to the cell origin, so a lower origin would put n-well below H/2 |
| least W, least L | 0.42 um, 0.15 um | slices carry no standard-cell marker. The drawing procedures refuse a narrower device, because the generator only prints a message and draws 0.42 um |
| keeper | pfet_01v8_hvt, W 0.42, L 1.00 | fixed here because its 1.58 um diffusion sets the pfet row. Its contention margin will be measured by the margin benches |
| side clearance | diffusion 0.30 um from each side edge | diffusion of abutting slices stays 0.60 um apart, and implant, which reaches 0.125 um past the diffusion, stays 0.175 um inside the edge |
| dp_tapend width | 0.92 um, two met2 tracks | holds the two 0.32 um met2 supply straps of a multi-row block, 0.14 um apart |
| dp_clkdrv, dp_tie, dp_spacer widths | whole multiples of 0.46 um | the bits that follow stay on the met2 tracks |
| taps | one dp_tapend after every 3 bits and at each row end | the farthest diffusion is 3 x 7.82 / 2 + 0.5 = 12.2 um from a tap, against 15 um in kit rules LU.2 and LU.3 |

## Devices

Devices are Magic's sky130 generator cells (guard 0), placed by the drawing procedures. Width across the slice depends only on L and the number of fingers nf, not on W.

| device | diffusion width |
|---|---|
| nfet_01v8 or pfet_01v8, L 0.15, nf 1 | 0.73 um (a 0.29 um contact column each side of the 0.15 um gate) |
| pfet_01v8_hvt, L 1.00, nf 1 | 1.58 um |
| L 0.15, nf of 2 or more | 0.29 + 0.48 x nf um (1.25 um at nf 2, 4.13 um at nf 8) |
| one more device sharing a contact column | + 0.44 um at L 0.15, + 1.29 um at L 1.00 |
| separate diffusions | 0.27 um apart |

A one-bit slice therefore has 7.82 - 2 x 0.30 = 7.22 um of width for each row. Two generator cells on a common node can overlap by one contact column, and we write such a chain as its columns and gates from left to right (for example [VSS | MNA0 | X | MNA1 | VSS]). Sharing has these rules:

- Only devices of equal W share a column. Where a wider diffusion steps out next to a narrow gate, Magic reports poly.4 and licon.14.
- The generator's gate pad is 0.33 um wide. At the 0.44 um gate pitch of a chain, two pads on one side are 0.11 um apart, and pads on alternate sides still put a pad corner 0.20 um from the end cap of the next gate, under the 0.21 um of poly.2. Chains are therefore drawn with the generator's contacts off (topc 0, botc 0) and pads drawn by the slice, 0.27 um wide in poly, alternating top and bottom. In a trial layout of four nfets drawn this way, which is not kept in the project, Magic's full rules found no error other than the tap rules that a lone cell cannot meet. DRC of the drawn dp_or8 and dp_xor2 settles it.
- Rule hvtp.4 keeps a pfet_01v8_hvt gate 0.36 um from any other pfet gate, and a shared column gives 0.29 um. A keeper shares a column only with another keeper. In a trial layout outside the project, a pair of keepers sharing a column showed no error other than the tap rules, and a keeper sharing with a pfet_01v8 failed hvtp.4.
- Every interior column of an alternating chain is boxed in by the pads of its two gates, so its li1 cannot leave the diffusion and it is reached from met1 through an mcon. We keep interior columns to stack nodes that need no connection and to one net per chain that goes to met1 anyway, and bring supply and foot columns out at chain ends.

Each row holds one line of devices. An nfet's diffusion must stay 0.34 um below the n-well, at or under y = 1.70. A single nfet's diffusion starts at y = 0.325, so W 0.42 ends at 0.745 and W up to 0.84 fits. Multi-finger nfets come out of the generator 0.31 um higher (nf 8 at W 0.65 spans 0.635 to 1.285). A chain with pads on both sides is 0.44 + W + 0.44 um tall in poly, so at W 0.42 its diffusion is raised to y = 0.545 to 0.965. The lower pads then end 0.105 um above the VSS edge, 0.21 um from their mirror image in a row flipped about VSS. A pfet's diffusion starts at y = 2.54, and W 1.00 ends at 3.54, 0.28 um under the VDD rail.

## Device plans

All domino slices are footed unless stated. Every one contains a precharge pfet, a half keeper driven by the output and a high-skew output inverter. The single-rail slices share the devices below, and their own tables list the rest. X is the dynamic node and F the foot node.

| device | type | W | L | gate | drain / source |
|---|---|---|---|---|---|
| MPP | pfet_01v8 | 0.42 | 0.15 | CLK | X / VDD |
| MPK | pfet_01v8_hvt | 0.42 | 1.00 | Y | X / VDD |
| MPI | pfet_01v8 | 0.84 | 0.15 | X | Y / VDD |
| MNI | nfet_01v8 | 0.42 | 0.15 | X | Y / VSS |
| MNF | nfet_01v8 | 0.42 | 0.15 | CLK | F / VSS |

Unless a slice says otherwise, MPP, MPI and MPK are separate diffusions in the pfet row, 0.73 + 0.73 + 1.58 + 2 x 0.27 = 3.58 um of 7.22 um. Every pull-down nfet is W 0.42, L 0.15.

### dp_and2

Y = A & B. This slice is drawn, and the table gives its diffusion extents. The generator puts an nfet's diffusion at its origin and a pfet's 0.18 um to the right of it.

| device | type | W | L | gate | drain / source | diffusion x (um) |
|---|---|---|---|---|---|---|
| MNF | nfet_01v8 | 0.42 | 0.15 | CLK | N2 / VSS | 0.40 to 1.13 |
| MNB | nfet_01v8 | 0.42 | 0.15 | B | N1 / N2 | 1.705 to 2.435 |
| MNA | nfet_01v8 | 0.42 | 0.15 | A | X / N1 | 3.085 to 3.815 |
| MNI | nfet_01v8 | 0.42 | 0.15 | X | Y / VSS | 4.505 to 5.235 |
| MPP | pfet_01v8 | 0.42 | 0.15 | CLK | X / VDD | 2.78 to 3.51 |
| MPI | pfet_01v8 | 0.84 | 0.15 | X | Y / VDD | 4.505 to 5.235 |
| MPK | pfet_01v8_hvt | 0.42 | 1.00 | Y | X / VDD | 5.58 to 7.16 |

The devices are separate diffusions joined by li1, because P leaves room. The nfet row spans 0.40 to 5.235 um and the pfet row 2.78 to 7.16 um, both inside the 0.30 to 7.52 um band. Pins A and B sit on met2 tracks 7 and 4, right over their gates, and Y on met2 track 11, all three on met3 track 1.

### dp_or4

Y = A | B | C | D. Four parallel pull-downs stand over one foot, beside the common devices.

| device | type | W | L | gate | drain / source |
|---|---|---|---|---|---|
| MNA, MNB, MNC, MND | nfet_01v8 | 0.42 | 0.15 | A, B, C, D | X / F |

The six nfets (four pull-downs, MNF and MNI) are separate, 6 x 0.73 + 5 x 0.27 = 5.73 um of 7.22 um. The pfet row uses 3.58 um. It fits.

### dp_mux2

Y = S & D1 | SN & D0. Two 2-stacks stand in parallel over the foot, with the data devices next to X and the select devices next to F.

| device | type | W | L | gate | drain / source |
|---|---|---|---|---|---|
| MND1 | nfet_01v8 | 0.42 | 0.15 | D1 | X / N1 |
| MNS | nfet_01v8 | 0.42 | 0.15 | S | N1 / F |
| MND0 | nfet_01v8 | 0.42 | 0.15 | D0 | X / N0 |
| MNSN | nfet_01v8 | 0.42 | 0.15 | SN | N0 / F |

Six separate nfets use 5.73 um of 7.22 um and the pfet row 3.58 um. It fits.

### dp_ao22

Y = A1 & A2 | B1 & B2, two 2-stacks over the foot.

| device | type | W | L | gate | drain / source |
|---|---|---|---|---|---|
| MNA1 | nfet_01v8 | 0.42 | 0.15 | A1 | X / N1 |
| MNA2 | nfet_01v8 | 0.42 | 0.15 | A2 | N1 / F |
| MNB1 | nfet_01v8 | 0.42 | 0.15 | B1 | X / N2 |
| MNB2 | nfet_01v8 | 0.42 | 0.15 | B2 | N2 / F |

As for dp_mux2, 5.73 um in the nfet row and 3.58 um in the pfet row. It fits.

### dp_or8

Y is the OR of A0 to A7. The slice is unfooted, so the inputs must be low during precharge. It has the common devices except MNF.

| device | type | W | L | gate | drain / source |
|---|---|---|---|---|---|
| MNA0 to MNA7 | nfet_01v8 | 0.42 | 0.15 | A0 to A7 | X / VSS |

Nine separate nfets would need 9 x 0.73 + 8 x 0.27 = 8.73 um, 1.51 um more than the row holds. We pair the pull-downs on a shared X column instead:

- one pair, [VSS | MNA0 | X | MNA1 | VSS], is 0.73 + 0.44 = 1.17 um
- four pairs are 4 x 1.17 = 4.68 um
- MNI alone is 0.73 um
- four gaps of 0.27 um add 1.08 um
- the nfet row uses 4.68 + 0.73 + 1.08 = 6.49 um of 7.22 um, leaving 0.73 um

In this plan X is the only interior column and joins the four pairs in met1. The VSS columns sit at pair ends, where li1 can join neighbouring pairs across the gap. The four inputs whose pads face VSS must still reach their pins past the X bar, which is the hardest wiring in the library. One chain of all eight would be 0.73 + 7 x 0.44 = 3.81 um, but X and VSS would then both need met1 over the same columns. The pfet row uses 3.58 um. It fits.

### dp_xor2

Dual rail, Y = A ^ B and YN = !(A ^ B) from A, AN, B and BN. X pulls down through A in series with BN or AN in series with B, and XN through A with B or AN with BN. One foot serves both.

| device | type | W | L | gate | drain / source |
|---|---|---|---|---|---|
| MNA1 | nfet_01v8 | 0.42 | 0.15 | A | X / N1 |
| MNBN1 | nfet_01v8 | 0.42 | 0.15 | BN | N1 / F |
| MNAN1 | nfet_01v8 | 0.42 | 0.15 | AN | X / N2 |
| MNB1 | nfet_01v8 | 0.42 | 0.15 | B | N2 / F |
| MNA2 | nfet_01v8 | 0.42 | 0.15 | A | XN / N3 |
| MNB2 | nfet_01v8 | 0.42 | 0.15 | B | N3 / F |
| MNAN2 | nfet_01v8 | 0.42 | 0.15 | AN | XN / N4 |
| MNBN2 | nfet_01v8 | 0.42 | 0.15 | BN | N4 / F |
| MNF | nfet_01v8 | 0.42 | 0.15 | CLK | F / VSS |
| MNI, MNIN | nfet_01v8 | 0.42 | 0.15 | X, XN | Y / VSS, YN / VSS |
| MPP, MPPN | pfet_01v8 | 0.42 | 0.15 | CLK | X / VDD, XN / VDD |
| MPK, MPKN | pfet_01v8_hvt | 0.42 | 1.00 | Y, YN | X / VDD, XN / VDD |
| MPI, MPIN | pfet_01v8 | 0.84 | 0.15 | X, XN | Y / VDD, YN / VDD |

Eleven separate nfets would need 11 x 0.73 + 10 x 0.27 = 10.73 um, 3.51 um over. The nfet row is built from chains instead:

- [F | MNBN1 | N1 | MNA1 | X | MNAN1 | N2 | MNB1 | F] is 0.73 + 3 x 0.44 = 2.05 um
- [F | MNB2 | N3 | MNA2 | XN | MNAN2 | N4 | MNBN2 | F] is 2.05 um
- MNF alone is 0.73 um
- [Y | MNI | VSS | MNIN | YN] is 0.73 + 0.44 = 1.17 um
- three gaps of 0.27 um add 0.81 um
- the nfet row uses 2.05 + 2.05 + 0.73 + 1.17 + 0.81 = 6.81 um of 7.22 um, leaving 0.41 um

In each stack chain the dynamic node is the only interior column that needs a connection. N1 to N4 need none, and the F columns are at the ends. The VSS column between MNI and MNIN drops to the rail in met1. Two separate feet would add 0.73 + 0.27 = 1.00 um and do not fit in this arrangement.

Six separate pfets would need 4 x 0.73 + 2 x 1.58 + 5 x 0.27 = 7.43 um, 0.21 um over, and hvtp.4 forbids sharing a keeper's column with MPP or MPI. The two keepers share their VDD column instead:

- [X | MPK | VDD | MPKN | XN] is 1.58 + 1.29 = 2.87 um
- MPP, MPI, MPIN and MPPN alone are 4 x 0.73 = 2.92 um
- four gaps of 0.27 um add 1.08 um
- the pfet row uses 2.87 + 2.92 + 1.08 = 6.87 um of 7.22 um, leaving 0.35 um

The keeper gates are 1.00 um wide, so both contacts face CLK side by side 0.29 um apart, and the shared VDD column goes straight up to the rail in li1. The slice fits in both rows, and this is the tightest plan of the library.

### dp_clkdrv

The precharge clock driver buffers CK onto the row's CLK line with two inverters. The final stage is inv_8-class (5.20 um of nfet and 8.00 um of pfet) to drive a 32-bit row, and the first stage is a quarter of it.

| device | type | W (nf x W) | L | gate | drain / source |
|---|---|---|---|---|---|
| MN1 | nfet_01v8 | 2 x 0.65 | 0.15 | CK | CKB / VSS |
| MP1 | pfet_01v8 | 2 x 1.00 | 0.15 | CK | CKB / VDD |
| MN2 | nfet_01v8 | 8 x 0.65 | 0.15 | CKB | CLK / VSS |
| MP2 | pfet_01v8 | 8 x 1.00 | 0.15 | CKB | CLK / VDD |

Each row holds an nf 2 device, a 0.27 um gap and an nf 8 device, 1.25 + 0.27 + 4.13 = 5.65 um. With 0.30 um at each side that is 6.25 um, so the slice is 6.44 um wide (14 met2 tracks), leaving 0.19 um per row. The drain columns of MN2 and MP2 reach the CLK line in met1, over their gate contacts. It fits.

### dp_tie

HI and LO are held by a cross-coupled pair. Leakage of the two off devices settles it at power-up with HI high and LO low, and both devices then hold their outputs.

| device | type | W | L | gate | drain / source |
|---|---|---|---|---|---|
| MPH | pfet_01v8 | 0.42 | 0.15 | LO | HI / VDD |
| MNL | nfet_01v8 | 0.42 | 0.15 | HI | LO / VSS |

Each row holds one 0.73 um device. The two gate connections cross from one row to the other, so each runs in li1 beside its own device. Such a path needs 0.365 um between the diffusion and the side edge, so the slice is 1.84 um wide (four met2 tracks). Three tracks (1.38 um) would leave 0.325 um. It fits, and it carries the CLK line through.

### dp_tapend and dp_spacer

Neither has devices. dp_tapend is 0.92 um wide and holds a p-tap and an n-tap, 0.41 um squares centred on x = 0.46 at y = 0.51 and y = 3.57, each tied to its rail. dp_spacer is 0.46 um wide (one met2 track) and holds the rails, the n-well and the CLK line. Wider gaps are filled with several.

## Fit

| slice | width (um) | nfet row (um) | pfet row (um) | available (um) | fits |
|---|---|---|---|---|---|
| dp_and2 | 7.82 | 4.835 (drawn span) | 4.38 (drawn span) | 7.22 | yes |
| dp_or4 | 7.82 | 5.73 | 3.58 | 7.22 | yes |
| dp_mux2 | 7.82 | 5.73 | 3.58 | 7.22 | yes |
| dp_clkdrv | 6.44 | 5.65 | 5.65 | 5.84 | yes |
| dp_tapend | 0.92 | none | none | none | yes |
| dp_or8 | 7.82 | 6.49 | 3.58 | 7.22 | yes |
| dp_ao22 | 7.82 | 5.73 | 3.58 | 7.22 | yes |
| dp_xor2 | 7.82 | 6.81 | 6.87 | 7.22 | yes |
| dp_tie | 1.84 | 0.73 | 0.73 | 1.24 | yes |
| dp_spacer | 0.46 | none | none | none | yes |

H = 4.08 um and a keeper of L 1.00 um fit every slice of the three releases in width and height. dp_or8 and dp_xor2 fit only with shared diffusion in the nfet row, and dp_xor2 also needs its two keepers on one diffusion, because separate pfets would be 0.21 um over. These numbers cover device footprints. Whether every alternating chain can also be wired in li1 and met1 within the margins above (0.73 um in dp_or8, 0.41 and 0.35 um in dp_xor2) is left open here, and is answered by DRC and LVS of the drawn slices.

## Status

Only dp_tapend and dp_and2 are drawn. Both pass DRC and LVS in sign-off, dp_and2 between taps and in its arrays of three bits and of two flipped rows. The other eight plans are paper plans. Each is drawn and proved by DRC in the issue for its slice, dp_or8 and dp_xor2 in release 3.
