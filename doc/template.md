# Slice template

Every slice of the dp library is drawn in the same frame. A one-bit slice is one bit pitch P = 4.08 um wide and H = 2.72 um tall. The nfet row sits in the lower half and the pfet row in the n-well that covers the upper half. Gate pads of the nfet chain face the middle, where the CLK line runs. VSS runs along the bottom edge and VDD along the top, so rows stack upward with every second row flipped about x and neighbouring rows sharing a rail.

A row is dp_clkdrv, dp_tapend, then groups of at most six bits, each closed by a dp_tapend. Every generator reads the numbers below from slices/template.tcl. It stops before anything is drawn if a number is off the 0.005 um manufacturing grid, if H is not a whole multiple of 0.68 um, if the CLK centre is off the met1 tracks or the pin row off the met3 tracks, if a slice width is not a whole number of met2 tracks, or if tap_bits puts any diffusion farther than 14 um from a tap.

The first frame was 4.08 um tall and 7.82 um wide. We cut the height to 2.72 um and then the pitch to 4.08 um, so a one-bit slice went from 31.9 um² to 21.3 um² and then to 11.1 um² (doc/area.md).

## Frame

Tracks are counted from the slice's lower left corner. Met1 and met3 are those of sky130_fd_sc_hd, met1 at y = 0.17 + i x 0.34 and met3 at y = 0.34 + j x 0.68. The met2 tracks are the datapath's own, at x = 0.17 + k x 0.34, because we route the datapath ourselves. The technology LEF's met2 pitch of 0.46 um would force a pitch of 7.82 um, the least common multiple of 0.46 and 0.34. The layer above a pin (met3) keeps the technology LEF's tracks, so a router still reaches every pin from above.

| quantity | value | reason |
|---|---|---|
| bit pitch P | 4.08 um (12 met2 tracks) | dp_mux2, the widest one-bit slice, fills it |
| slice height H | 2.72 um | 8 x 0.34 and 4 x 0.68, so a row flipped about a rail keeps its met1 and met3 tracks (a pin on met3 track y = 1.02 lands on 4.42 = 0.34 + 6 x 0.68 in the flipped row above) |
| rails | met1, 0.26 um inside each edge | the met1 landing of M1M2_PR (0.32 x 0.26) fits on a rail, and flipped rows share a 0.52 um rail |
| rail mcon | centre 0.18 um from the edge | mirrored rows put two rail mcons face to face 0.19 um apart. The rail is widened to 0.295 um over 0.29 um around each one to enclose it |
| n-well | y = 1.36 (H/2) to the top edge, full width | wells merge across bits and across rows that share VDD |
| CLK line | met1, 0.28 um wide, centred on y = 1.53 (met1 track 4) | runs end to end through every slice of a row and takes a via1 |
| signal pin | met2 pad 0.28 x 0.37 um centred on a met2 track and on y = 1.02 (met3 track 1) | the pad is the met2 landing of M2M3_PR, so a via2 fits on every pin |
| pin tracks | alternate tracks, never the first or last track of a slice | a pad leaves both neighbouring tracks empty over its height, and a pad on the first or last track would come 0.04 um from a dp_tapend strap |
| side clearance | diffusion 0.315 um from each side edge | implants, which reach 0.125 um past diffusion, stay 0.19 um inside the edge |
| implant inset | nsdm, psdm and hvtp 0.19 um inside every edge | any two neighbours, side by side or mirrored about a shared rail, leave the 0.38 um of the kit's rules nsdm.1, psdm.1 and hvtp.2 |
| highest pfet diffusion edge | y = 2.405 | psdm then ends 0.19 um under the top edge |
| tap inset | tap centres at least 0.52 um from the top and bottom edges | a 0.41 um tap and its implant then end 0.19 um inside the edge |
| least W, least L | 0.42 um, 0.15 um | slices carry no standard-cell marker. The drawing procedures refuse a narrower device, because the generator only prints a message and draws 0.42 um |
| keeper | pfet_01v8_hvt, W 0.42, L 1.00 | its 1.58 um diffusion sits over the right part of the nfet chain. Its contention margin is measured by the margin benches |
| dp_tapend | 1.02 um (three met2 tracks), taps 0.25 x 0.41 um centred on x = 0.51 at y = 0.52 and 2.20 | holds the two 0.32 um met2 supply straps of a multi-row block on its tracks 0 and 2. Straps on neighbouring tracks would be 0.02 um apart. A 0.25 um tap encloses its licon by 0.04 um across the row and 0.12 um along it (the kit's rule licon.7), and its implant ends 0.26 um inside each side edge |
| dp_clkdrv | 6.46 um (19 met2 tracks) | the bits that follow stay on the met2 tracks |
| dp_tie, dp_spacer | one bit pitch | they stand in a bit's column |
| taps | one dp_tapend after every 6 bits (tap_bits) and at each row end | the farthest diffusion is 12.44 um from a tap, against 15 um in the kit's rules LU.2 and LU.3 with 1 um to spare |

The taps of a group of n bits are n x 4.08 + 1.02 um apart, because each sits in the middle of its 1.02 um dp_tapend. With n even, the middle of the group falls on the edge between two bits, where the nearest diffusion stands 0.315 um inside each bit. With n odd, it falls over the diffusion of the middle bit.

| bits n | tap centres apart (um) | farthest diffusion from a tap (um) |
|---|---|---|
| 6 | 25.50 | 25.50 / 2 - 0.315 = 12.435 |
| 7 | 29.58 | 29.58 / 2 = 14.79 |

Seven bits would leave 0.21 um of the 1 um we keep to spare, so tap_bits is 6. The n-tap centre (y = 2.20) lies inside the pfet diffusion band and the p-tap centre (y = 0.52) inside the nfet diffusion band, so the distance is along the row. template::check makes this sum and stops the build when it exceeds 14 um.

## Vertical stack

These are the bands of dp_and2 as drawn, in um from the bottom edge. dp_or4 and dp_mux2 use the same bands, except where a pad rises over a wider device.

| band | y (um) |
|---|---|
| VSS rail, met1 | 0 to 0.26 (0.295 at rail mcons) |
| nfet diffusion, W 0.42 | 0.325 to 0.745 |
| foot bar, met1 (dp_or4, dp_mux2) | 0.445 to 0.675 |
| nfet chain pads, licon and li1 | 1.015 to 1.185 and 0.935 to 1.265, raised where a neighbour is wider |
| signal pins on y = 1.02, turned met1 landing and met2 pad | 0.86 to 1.18 and 0.835 to 1.205 |
| n-well | 1.36 to 2.72 |
| CLK line, met1 | 1.39 to 1.67 |
| keeper pad licon | 1.525 to 1.695 |
| X crossing, li1 | 1.575 to 1.745 |
| MPI diffusion, W 0.84 | 1.565 to 2.405 |
| keeper diffusion | 1.93 to 2.35 |
| Y to the keeper's pad, met1 | 1.965 to 2.255 |
| MPP diffusion, W 0.42 | 1.985 to 2.405 |
| VDD rail, met1 | 2.46 to 2.72 (from 2.425 at rail mcons) |

An nfet's diffusion must stay between 0.315 um and 1.02 um (0.34 um under the n-well, the kit's rule diff/tap.9), and a pfet's between 1.54 um (0.18 um inside the n-well, diff/tap.8) and 2.405 um. Poly ends 0.13 um past the diffusion, at 0.195 and 2.535 um, so mirrored rows keep poly 0.39 um apart across VSS and 0.37 um across VDD.

Both the kit's KLayout deck and Magic's full rules measure spacing at corners as a true distance, and several of the spacings below are met only corner to corner.

## Devices

Devices are Magic's sky130 generator cells (nf 1, guard 0, contacts off), placed by the drawing procedures in slices/draw.tcl. Generator cells of more than one finger contact every gate, alternating top and bottom, and their pads, poly and wells do not fit 2.72 um (DR12), so every device is built from one-finger cells. dp_clkdrv paints its chains of fingers in Magic's own layer types instead.

- Chains. draw::chain places one-finger cells at given gate centres, at least 0.48 um apart (chain_pitch) and closer than 0.73 um, and flattens each in place so that the columns between them can be mended. At 0.48 um the two generator contact columns overlap into one column 0.21 um wide, and wider spacings are filled into one column. Beside a narrower device a wider diffusion stops 0.25 um past its own gate (step_reach), 0.08 um from the narrow gate's poly (poly.4), and the shared column keeps the contacts of the narrow height.
- Chain pads. The slice draws a pad on top of every nfet gate: licon 0.17 um, poly 0.27 x 0.33 um (licon.8 and licon.8a) and li1 0.17 um wide and 0.33 um tall (li.5, and exactly the least area of li.6). Pads 0.48 um apart keep 0.21 um of poly between them. A pad's licon sits at least 0.25 um over the li1 of the columns beside it (pad_clearance), which leaves the 0.17 um of li.3, and 0.19 um over its own diffusion (licon.14). Beside a wider device the pad rises until it keeps licon.14 and poly.4 from the wide part, corner to corner, which is why dp_mux2's pads stand at four heights.
- The head. MPI and MPP are a pfet chain hanging from the highest pfet diffusion edge, over MNI and MNF, the first two gates of every footed chain. Their gates are the poly of MNI and MNF carried up from the nfet pads, so neither has a pad of its own. The same poly puts X on MPI's gate and CLK on MPP's.
- The keeper. MPK is a generator cell on its own diffusion over the right part of the chain, with its top at 2.35 um so that its hvtp ends 0.19 um under the top edge. Its pad stands under its diffusion, 0.235 um from it (licon.9 with psdm.5a), and its poly encloses the licon by only 0.05 um below, so that a chain pad at its usual height right under it keeps 0.21 um of poly.

Every interior column of a chain lies between two pads, so its li1 can only go down, or up through an mcon to met1, or rise between two pads where they stand 0.68 um apart. A slice has room for one met1 bar in the nfet row, at y = 0.445 to 0.675, which carries the foot node. X is li1 only: it rises between two pads and runs in the crossing under the CLK line to MNI's pad, MPP's drain and the keeper's drain. Y climbs the left edge in li1 to MPI's drain and goes on in met1 to the keeper's pad, and a via1 takes it down met2 track 2 to its pin.

## Device plans

All domino slices are footed unless stated. Every one contains a precharge pfet, a half keeper driven by the output and a high-skew output inverter. The single-rail slices share the devices below, and their own tables list the rest. X is the dynamic node and F the foot node.

| device | type | W | L | gate | drain / source |
|---|---|---|---|---|---|
| MPP | pfet_01v8 | 0.42 | 0.15 | CLK | X / VDD |
| MPK | pfet_01v8_hvt | 0.42 | 1.00 | Y | X / VDD |
| MPI | pfet_01v8 | 0.84 | 0.15 | X | Y / VDD |
| MNI | nfet_01v8 | 0.42 | 0.15 | X | Y / VSS |
| MNF | nfet_01v8 | 0.42 | 0.15 | CLK | F / VSS |

Every chain starts [Y | MNI | VSS | MNF | ...] with gates at 0.68 and 1.16 um, under the shared diffusion [Y | MPI | VDD | MPP | X] from 0.315 to 1.525 um. Every pull-down nfet is W 0.42, L 0.15, except the select devices of dp_mux2 (W 0.64). The keeper's diffusion runs from 2.185 to 3.765 um, 0.315 um from the right edge, with its pad at x = 2.85 um.

dp_and2, dp_or4, dp_mux2, dp_clkdrv and dp_tapend are drawn, and their sections give them as drawn. The other five plans are paper plans, to be settled by DRC and LVS of each drawn slice in the release that draws it.

### dp_and2

Y = A & B. This slice is drawn, and the tables give it as drawn. The four nfets are one chain of one-finger generator cells 0.48 um apart from x = 0.315 um, with the slice's own pad on top of every gate:

```
[Y | MNI | VSS | MNF | N2 | MNB | N1 | MNA | X]
```

| device | type | W | L | gate | drain / source | diffusion x (um) | gate centre x (um) |
|---|---|---|---|---|---|---|---|
| MNI | nfet_01v8 | 0.42 | 0.15 | X | Y / VSS | 0.315 to 2.485, one chain | 0.68 |
| MNF | nfet_01v8 | 0.42 | 0.15 | CLK | N2 / VSS | | 1.16 |
| MNB | nfet_01v8 | 0.42 | 0.15 | B | N1 / N2 | | 1.64 |
| MNA | nfet_01v8 | 0.42 | 0.15 | A | X / N1 | | 2.12 |
| MPI | pfet_01v8 | 0.84 | 0.15 | X | Y / VDD | 0.315 to 1.525, shared with MPP | 0.68 |
| MPP | pfet_01v8 | 0.42 | 0.15 | CLK | X / VDD | | 1.16 |
| MPK | pfet_01v8_hvt | 0.42 | 1.00 | Y | X / VDD | 2.185 to 3.765 | 2.975 |

The nfet diffusion runs from y = 0.325 to 0.745 um and the pad licons from 1.015 to 1.185 um. MPI and MPP are a chain of two pfets hanging from the highest pfet diffusion edge, so MPI starts at y = 1.565 um and MPP at 1.985 um, [Y | MPI | VDD | MPP | X]. Their gates are the poly of MNI and MNF, carried up from the nfet pads, so neither has a pad. Below MPP, MPI's diffusion ends 0.25 um past its gate (x = 1.005 um), which keeps it 0.08 um from MPP's poly, and the shared VDD column holds contacts only over MPP's height. The keeper's diffusion runs from y = 1.93 to 2.35 um, so that its hvtp ends 0.19 um under the top edge and two keepers mirrored about VDD keep 0.38 um of hvtp apart.

The nets run as follows:

- VSS. The column between MNI and MNF drops to the rail in li1.
- VDD. The column between MPI and MPP and the keeper's right column climb to the rail in li1.
- X. It is li1 only. MNI's pad rises to a crossing under the CLK line at y = 1.575 to 1.745 um, which runs from x = 0.595 to 2.545 um, and MPP's drain drops into it. A riser at x = 2.375 to 2.545 um, 0.17 um right of MNA's pad, climbs from MNA's drain through the crossing into the keeper's drain.
- Y. li1 climbs the left edge at x = 0.205 to 0.375 um from MNI's drain to MPI's drain, whose contacts start at y = 1.995 um so that their li1 keeps 0.17 um above the crossing. An mcon at (0.46, 2.11) takes Y onto met1 at y = 1.965 to 2.255 um, which runs over to an mcon on the keeper's pad at x = 2.85 um. On the way a via1 at (0.85, 2.11) takes Y down met2 track 2 to its pin pad.
- MPK's gate. Its pad licon lies at y = 1.525 to 1.695 um, 0.235 um under the keeper's diffusion, and the pad's li1 climbs over the gate to the met1 of Y.
- CLK. MNF's pad li1 is widened left to x = 1.005 um, and an mcon at (1.09, 1.18) carries met1 up into the CLK line. Its met1 then keeps 0.195 um from the landing of B.
- A and B. Each pin has a via1 in the pin row on a turned met1 landing (0.26 x 0.32 um), and met1 across to an mcon on its gate pad at y = 1.02 um.

| pin | met2 track | x (um) | from its gate (um) |
|---|---|---|---|
| A | 6 | 2.21 | 0.09 |
| B | 4 | 1.53 | 0.11 |
| Y | 2 | 0.85 | |

Tracks 0 and 11 stay empty. The slice is 4.08 x 2.72 um, 11.1 um².

These rules are drawn at their limit:

- li.3 (0.17 um), between the widened pad of MNF and the VSS column under it, and between the X riser and MNA's pad.
- poly.2 (0.21 um), between neighbouring chain pads.
- poly.7 (0.25 um), where MPI's diffusion is cut back past its gate.
- licon.9 with psdm.5a (0.235 um), from the keeper's pad licon to its diffusion.
- licon.8 (0.05 um), poly beside the licon of every chain pad and under the keeper's pad licon.
- via.4a (0.055 um), across the turned landings of A and B.
- psdm.1 (0.38 um), from the keeper's psdm to the pfet psdm of the next slice, and hvtp.2 (0.38 um) across VDD between mirrored keepers.

poly.4 stands at 0.08 um against 0.075 um (MPP's poly beside MPI's diffusion) and licon.11 at 0.06 um against 0.055 um (the generator's contacts). The closest met1 is Y's, 0.17 um under the VDD rail where the rail widens over its mcon, against 0.14 um for m1.2.

The slice passes DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction and the logic check at tt and ss between taps, and DRC, LVS and logic in three-bit rows. Rows mirrored about VDD and about VSS, placed from the slices' own GDS, pass DRC in both decks.

### dp_or4

Y = A | B | C | D. This slice is drawn, and the tables give it as drawn. The six nfets are one chain of one-finger generator cells from x = 0.315 um, with the slice's own pad on top of every gate. The four pull-downs stand in two pairs, each with X in its middle column and F on both sides, and the pairs share the F column between them:

```
[Y | MNI | VSS | MNF | F | MNA | X | MNB | F | MNC | X | MND | F]
```

| device | type | W | L | gate | drain / source | diffusion x (um) | gate centre x (um) |
|---|---|---|---|---|---|---|---|
| MNI | nfet_01v8 | 0.42 | 0.15 | X | Y / VSS | 0.315 to 3.645, one chain | 0.68 |
| MNF | nfet_01v8 | 0.42 | 0.15 | CLK | F / VSS | | 1.16 |
| MNA | nfet_01v8 | 0.42 | 0.15 | A | X / F | | 1.64 |
| MNB | nfet_01v8 | 0.42 | 0.15 | B | X / F | | 2.32 |
| MNC | nfet_01v8 | 0.42 | 0.15 | C | X / F | | 2.80 |
| MND | nfet_01v8 | 0.42 | 0.15 | D | X / F | | 3.28 |
| MPI | pfet_01v8 | 0.84 | 0.15 | X | Y / VDD | 0.315 to 1.525, shared with MPP | 0.68 |
| MPP | pfet_01v8 | 0.42 | 0.15 | CLK | X / VDD | | 1.16 |
| MPK | pfet_01v8_hvt | 0.42 | 1.00 | Y | X / VDD | 2.185 to 3.765 | 2.975 |

The gates stand 0.48 um apart except between MNA and MNB, where 0.68 um leaves room for the X riser between their pads. That X column is one 0.41 um column of li1 (x = 1.775 to 2.185 um). The nfet diffusion runs from y = 0.325 to 0.745 um and the pad licons from 1.015 to 1.185 um. MPI, MPP, Y and the clock tap are drawn by draw::domino_head exactly as in dp_and2, and so is the keeper, whose diffusion ends 0.315 um from the right edge.

The nets run as follows:

- VSS. The column between MNI and MNF drops to the rail in li1.
- VDD. The column between MPI and MPP and the keeper's right column climb to the rail in li1.
- F. The three F columns (centres x = 1.40, 2.56 and 3.50 um) take mcons at y = 0.56 um onto the met1 bar of the nfet row, x = 1.255 to 3.645 um and y = 0.445 to 0.675 um. The middle one keeps a single licon at y = 0.515 to 0.685 um, so its li1 starts at 0.435 um.
- X. It is li1 only. MNI's pad rises to the crossing under the CLK line at y = 1.575 to 1.745 um, which runs from x = 0.595 to 2.415 um. MPP's drain drops into it, and so does the keeper's drain (x = 2.245 to 2.415 um) at its right end. A riser at x = 1.895 to 2.065 um, 0.17 um from the pads of MNA and MNB on both sides, climbs from the first X column into the crossing. The second X column (MNC and MND, x = 2.935 to 3.145 um) joins the first under the chain, in li1 at y = 0.095 to 0.265 um from x = 1.775 to 3.145 um. That return lies under the VSS rail's met1 and passes 0.17 um under the middle F column's li1.
- Y. li1 climbs the left edge at x = 0.205 to 0.375 um from MNI's drain to MPI's drain, whose contacts start at y = 1.995 um. An mcon at (0.46, 2.11) takes Y onto met1 at y = 1.965 to 2.255 um, which runs over to an mcon on the keeper's pad at x = 2.85 um. A via1 at (0.85, 2.11) takes Y down met2 track 2 to its pin pad.
- MPK's gate. Its pad licon lies at y = 1.525 to 1.695 um, right over MNC's pad, and its poly starts 0.21 um above the poly of that pad. The pad's li1 climbs over the gate to the met1 of Y.
- CLK. MNF's pad li1 is widened left to x = 1.005 um, and an mcon at (1.09, 1.18) carries met1 up into the CLK line.
- A, B, C and D. Each pin has a via1 in the pin row on a turned met1 landing (0.26 x 0.32 um), and met1 across to an mcon on its gate pad at y = 1.02 um. D's pad is 0.29 um from its track, so its met1 encloses the mcon by only 0.03 um on the left and by 0.06 um above and below, as draw::input_pin draws a pad far from its track. The usual 0.06 um on the left would leave 0.115 um of met1 to C's landing.

| pin | met2 track | x (um) | from its gate (um) |
|---|---|---|---|
| A | 4 | 1.53 | 0.11 |
| B | 6 | 2.21 | 0.11 |
| C | 8 | 2.89 | 0.09 |
| D | 10 | 3.57 | 0.29 |
| Y | 2 | 0.85 | |

Tracks 0 and 11 stay empty. The slice is 4.08 x 2.72 um, 11.1 um², and Magic's LEF gives A to D an ANTENNAGATEAREA of 0.063 um² each.

These rules are drawn at their limit:

- li.3 (0.17 um), between the widened pad of MNF and the VSS column under it, between the X riser and the pads of MNA and MNB, and between the X return and the middle F column.
- poly.2 (0.21 um), between chain pads 0.48 um apart, and from MNC's pad to the keeper's pad above it.
- poly.7 (0.25 um), where MPI's diffusion is cut back past its gate.
- licon.9 with psdm.5a (0.235 um), from the keeper's pad licon to its diffusion.
- licon.8 (0.05 um), poly beside the licon of every chain pad and under the keeper's pad licon.
- via.4a (0.055 um), across the turned landings of A to D.
- psdm.1 (0.38 um), from the keeper's psdm to the pfet psdm of the next slice, and hvtp.2 (0.38 um) across VDD between mirrored keepers.

Met1 between C's landing and D's mcon stands at 0.145 um against 0.14 um (m1.2), li1 between the pads of MNC and the keeper at 0.18 um, poly.4 at 0.08 um against 0.075 um (MPP's poly beside MPI's diffusion) and licon.11 at 0.06 um against 0.055 um.

The drawing follows the trial plan except at D, whose mcon's met1 is trimmed on the left as above. The plan left open how the middle F column clears the X return, and it is cut to one licon 0.17 um above it.

The slice passes DRC (the kit's KLayout deck and Magic's full rules), LVS (9 devices and 8 ports), extraction (6.33 fF of wiring), the originality check and the logic check at tt and ss (225 steps) in dp_or4_tapped, and DRC, LVS and logic in dp_or4_x3. Rows of dp_or4 beside dp_and2 on both sides and beside itself, and the same rows flipped about VDD and about VSS, were placed from the slices' own GDS outside the project and pass DRC in both decks. Bola reports 0 findings on dp_or4 from its GDS and from its .mag.

### dp_mux2

Y = S & D1 | SN & D0. S and SN are a one-hot pair settled before evaluate and the data arrive late, so the data devices stand next to X and the select devices next to F. This slice is drawn, and the tables give it as drawn. The six nfets are one chain of one-finger generator cells from x = 0.315 um, with the slice's own pad on top of every gate:

```
[Y | MNI | VSS | MNF | F | MNS | N1 | MND1 | X | MND0 | N0 | MNSN | F]
```

The two kinds of pull-down are sized apart. The select devices are W 0.64 and the data devices W 0.42.

- S is on before CLK rises, so the foot discharges F and N1 together at the clock edge. When D1 then rises, only X is left to discharge, through MND1 and MNS in series, and the select device's width shortens that late path.
- MNS and MNSN have no terminal on X, so their width adds no capacitance to the dynamic node. The data devices do have their drains on X, and at the least width they keep X light and put the least load on the domino stage that drives D0 and D1.
- A select line feeds one gate in every bit, and it is settled early, so its larger gate load costs no delay in evaluate.
- N1 and N0 grow with the select width. An evaluate with a data device on and its select device off shares their charge with X, which the charge-sharing bench of the margin work measures.

W 0.64 is close to the most the nfet row takes, because an nfet's diffusion must end below 1.02 um, and the pad of a W 0.64 device already comes 0.17 um under the X crossing.

| device | type | W | L | gate | drain / source | diffusion x (um) | gate centre x (um) |
|---|---|---|---|---|---|---|---|
| MNI | nfet_01v8 | 0.42 | 0.15 | X | Y / VSS | 0.315 to 3.765, one chain | 0.68 |
| MNF | nfet_01v8 | 0.42 | 0.15 | CLK | F / VSS | | 1.16 |
| MNS | nfet_01v8 | 0.64 | 0.15 | S | N1 / F | | 1.64 |
| MND1 | nfet_01v8 | 0.42 | 0.15 | D1 | X / N1 | | 2.12 |
| MND0 | nfet_01v8 | 0.42 | 0.15 | D0 | X / N0 | | 2.80 |
| MNSN | nfet_01v8 | 0.64 | 0.15 | SN | N0 / F | | 3.40 |
| MPI | pfet_01v8 | 0.84 | 0.15 | X | Y / VDD | 0.315 to 1.525, shared with MPP | 0.68 |
| MPP | pfet_01v8 | 0.42 | 0.15 | CLK | X / VDD | | 1.16 |
| MPK | pfet_01v8_hvt | 0.42 | 1.00 | Y | X / VDD | 2.185 to 3.765 | 2.975 |

The gates are 0.48 um apart up to MND1, 0.68 um across the X column, which holds the X riser between two pads, and 0.60 um from MND0 to MNSN. The nfet diffusion runs from y = 0.325 to 0.745 um and widens to 0.965 um over MNS (x = 1.315 to 1.965 um) and MNSN (x = 3.075 to 3.765 um). Beside each narrow neighbour the wide part stops 0.25 um past its own gate, and the shared columns keep the contacts of the narrow devices.

The chain sets each pad's licon from the columns beside it and from the wide parts:

| pad | licon y (um) | set by |
|---|---|---|
| MNI, MND0 | 1.015 to 1.185 | 0.25 over the li1 of the columns beside it |
| MNF, MND1 | 1.145 to 1.315 | licon.14 from the corner of MNS's wide part |
| MNS | 1.155 to 1.325 | 0.19 over its own diffusion (licon.14) |
| MNSN | 1.235 to 1.405 | 0.25 over the li1 of its end column as the generator draws it (to 0.985) |

MND0's pad stays at the usual height. Its licon stands 0.19 um left of MNSN's wide part and 0.05 um above it (0.196 um corner to corner), and the keeper's pad keeps 0.21 um of poly above it. MPI, MPP and the keeper are drawn as in dp_and2. MPI and MPP hang from the highest pfet diffusion edge on the poly of MNI and MNF, and the keeper's diffusion runs from y = 1.93 to 2.35 um with its pad licon at x = 2.85 um, y = 1.525 to 1.695 um.

The nets run as follows:

- VSS and VDD. As in dp_and2, the column between MNI and MNF drops to the rail in li1, and the column between MPI and MPP and the keeper's right column climb to the rail.
- F. The column between MNF and MNS and MNSN's end column each take an mcon at y = 0.56 um onto the met1 bar of the nfet row, from x = 1.255 to 3.765 um at y = 0.445 to 0.675 um. The end column is cut back to the contacts of a W 0.42 device, li1 to 0.765 um, because SN's pad li1 comes down to 1.05 um above it.
- N1 and N0. The shared columns beside MND1 and MND0 need no wiring.
- X. It is li1 only. MNI's pad rises to the crossing under the CLK line at y = 1.575 to 1.745 um, which runs from x = 0.595 to 2.545 um, and MPP's drain drops into it. The column between MND1 and MND0 is one 0.41 um column (x = 2.255 to 2.665 um), and a riser at x = 2.375 to 2.545 um, 0.17 um from both data pads, climbs from it through the crossing into the keeper's drain.
- Y. As in dp_and2, li1 climbs the left edge to MPI's drain, met1 at y = 1.965 to 2.255 um runs to an mcon on the keeper's pad, and a via1 at (0.85, 2.11) takes Y down met2 track 2 to its pin pad.
- CLK. MNF's pad li1 is widened left to x = 1.005 um, and an mcon at (1.09, 1.31) carries met1 up into the CLK line.
- D0, D1, S and SN. Each pin has a via1 in the pin row on a turned met1 landing (0.26 x 0.32 um) and met1 across to an mcon on its gate pad. D0's mcon sits at y = 1.02 um. The pads of S, D1 and SN are raised, so their li1 is stretched down to an mcon at y = 1.135 um, whose met1 ends 0.14 um under the CLK line.

| pin | met2 track | x (um) | from its gate (um) |
|---|---|---|---|
| Y | 2 | 0.85 | |
| S | 4 | 1.53 | 0.11 |
| D1 | 6 | 2.21 | 0.09 |
| D0 | 8 | 2.89 | 0.09 |
| SN | 10 | 3.57 | 0.17 |

Tracks 0 and 11 stay empty. The slice is 4.08 x 2.72 um, 11.1 um².

These rules are drawn at their limit:

- li.3 (0.17 um), between the X crossing and MNS's pad, and between the X riser and the pads of MND1 and MND0.
- poly.2 (0.21 um), between the pads of MNI, MNF, MNS and MND1, and from the keeper's pad down to MND0's pad.
- poly.7 (0.25 um), where the diffusion of MNS, MNSN and MPI is cut back past its gate.
- licon.14 (0.19 um), from MNS's pad licon to its own diffusion.
- licon.9 with psdm.5a (0.235 um), from the keeper's pad licon to its diffusion.
- licon.8 (0.05 um), poly beside the licon of every chain pad and under the keeper's pad licon.
- via.4a (0.055 um), across the turned landings of the four inputs.
- m1.2 (0.14 um), from the met1 of the S, D1 and SN mcons to the CLK line.
- psdm.1 and hvtp.2 (0.38 um), as in dp_and2.

poly.4 stands at 0.08 um against 0.075 um (the poly of MNF and MND1 beside MNS's wide part, and MPP's poly beside MPI's diffusion) and licon.11 at 0.06 um against 0.055 um (the generator's contacts). The npc of the MND0, MNSN and keeper pads is one shape in the GDS, because Magic's output bridges npc gaps under 0.27 um.

The drawing differs from the trial plan in these ways:

- MND0's pad is not lowered. The trial put its licon at 0.985 to 1.155 um to keep 0.19 um from MNSN's wide part, but the chain already stops that part 0.25 um before MNSN's gate, at x = 3.075 um, which leaves the 0.19 um beside the pad at its usual height.
- The pads of MNF, MNS, MND1 and MNSN are raised by the chain, as in the pad table, so S, D1 and SN land through pad li1 stretched down to their mcons.
- MNSN's end column carries one licon rather than two. With the generator's column (li1 to 0.985 um), SN's pad li1, stretched down to 1.05 um for its mcon, would fail li.3.

We checked it with `make cells SLICES="dp_tapend dp_and2 dp_mux2" ARRAYS="dp_mux2_tapped dp_mux2_x3"` and `signoff run signoff/slices.toml --only drc,lvs,pex,original,logic`. dp_mux2_tapped passes drc (the kit's KLayout deck and Magic's full rules), lvs (9 devices and 8 ports match), pex (6.319 fF of wiring, against 8.444 fF in the 7.82 um drawing), original and logic at tt and ss (192 steps agree). Its area figure is 16.646 um², so mux2_area_vs_mux2_1 is 0.986. `signoff run signoff/blocks.toml --only drc,lvs,logic` passes dp_mux2_x3 (27 devices and 18 ports, 225 steps for each output at tt and ss), and the lef checks of both configurations pass dp_mux2_tapped and dp_mux2_x3 after `make lef`. Magic writes ANTENNAGATEAREA 0.063000 on D0 and D1 and 0.096000 on S and SN. Bola reports 0 findings on the slice from its GDS and from its .mag.

Rows placed from the slices' own GDS outside the project, which are not kept, pass the drc check of signoff: dp_mux2 beside dp_and2 on both sides, six dp_mux2 in one tap group, two rows flipped about VDD and about VSS with dp_mux2 facing dp_mux2 and dp_and2 across the rail, and three rows.

### dp_ao22

Y = A1 & A2 | B1 & B2, two 2-stacks over the foot. It is the dp_mux2 drawing with other inputs and every pull-down at W 0.42.

| device | type | W | L | gate | drain / source | gate centre x (um) |
|---|---|---|---|---|---|---|
| MNA2 | nfet_01v8 | 0.42 | 0.15 | A2 | N1 / F | 1.64 |
| MNA1 | nfet_01v8 | 0.42 | 0.15 | A1 | X / N1 | 2.12 |
| MNB1 | nfet_01v8 | 0.42 | 0.15 | B1 | X / N2 | 2.80 |
| MNB2 | nfet_01v8 | 0.42 | 0.15 | B2 | N2 / F | 3.28 |

The chain is [Y | MNI | VSS | MNF | F | MNA2 | N1 | MNA1 | X | MNB1 | N2 | MNB2 | F] from x = 0.315 to 3.645, with MNI at 0.68 and MNF at 1.16. The gap of 0.68 um around the X column holds the X riser, as in dp_mux2. The last gap is 0.48 um, because no wide diffusion steps out beside MNB2's pad. The two F columns are joined by the met1 bar of the nfet row. MPI, MPP, the keeper and Y are placed as in dp_mux2.

| pin | met2 track | x (um) |
|---|---|---|
| Y | 2 | 0.85 |
| A2 | 4 | 1.53 |
| A1 | 6 | 2.21 |
| B1 | 8 | 2.89 |
| B2 | 10 | 3.57 |

The inputs land on their pads through turned via1 landings with met1 down to the pad, B2 0.29 um from its gate. It is a paper plan for release 3.

### dp_or8

Y is the OR of A0 to A7. The slice is unfooted, so the inputs must be low during precharge. It is two bits wide (8.16 um), because its nine pins need nine alternate tracks away from the first and last track.

| device | type | W | L | gate | drain / source | gate centre x (um) |
|---|---|---|---|---|---|---|
| MNA0 to MNA7 | nfet_01v8 | 0.42 | 0.15 | A0 to A7 | X / VSS | 1.87 + 0.68 x k |

The chain is [Y | MNI | VSS | MNA0 | X | MNA1 | VSS | MNA2 | X | MNA3 | VSS | MNA4 | X | MNA5 | VSS | MNA6 | X | MNA7 | VSS] from x = 0.315 to 6.995. MNI's gate is at 0.68 and each pull-down gate stands right under its pin, 0.68 um from the next, so every input drops straight from its pin to its pad. Between pads of 0.68 um pitch there is 0.51 um of li1, so each X column rises in li1 between the two pads beside it to the crossing under the CLK line, and the VSS columns drop to the rail.

MPP has no foot beneath it. It keeps its place over x = 1.16 in the shared pfet diffusion [Y | MPI | VDD | MPP | X] and gets a pad of its own in the nfet pad row, 0.21 um of poly from MNI's pad and 0.44 um from MNA0's, with an mcon and met1 up into the CLK line as MNF has in the footed slices. The keeper sits over the right end of the chain, its diffusion ending 0.315 um from the right edge.

| pin | met2 track | x (um) |
|---|---|---|
| Y | 2 | 0.85 |
| A0 to A7 | 5, 7, ..., 19 | 1.87 to 6.63 |

Tracks 0 and 23 stay empty. The nfet row uses 6.68 of 7.53 um and the pfet row 1.21 + 1.58 um. It is a paper plan for release 3.

### dp_xor2

Dual rail, Y = A ^ B and YN = !(A ^ B) from A, AN, B and BN. The slice is one bit wide and two rows tall (4.08 x 5.44 um) and starts on an unflipped row. Its upper half is flipped about the shared VDD rail. Each half is a dp_ao22 with its own foot, precharge, keeper and inverter. X pulls down through A & BN | AN & B in the lower half, and XN through A & B | AN & BN in the upper half.

| device | half | type | W | L | gate | drain / source |
|---|---|---|---|---|---|---|
| MNA1 | lower | nfet_01v8 | 0.42 | 0.15 | A | N1 / F |
| MNBN1 | lower | nfet_01v8 | 0.42 | 0.15 | BN | X / N1 |
| MNB1 | lower | nfet_01v8 | 0.42 | 0.15 | B | X / N2 |
| MNAN1 | lower | nfet_01v8 | 0.42 | 0.15 | AN | N2 / F |
| MNA2 | upper | nfet_01v8 | 0.42 | 0.15 | A | N3 / FN |
| MNB2 | upper | nfet_01v8 | 0.42 | 0.15 | B | XN / N3 |
| MNBN2 | upper | nfet_01v8 | 0.42 | 0.15 | BN | XN / N4 |
| MNAN2 | upper | nfet_01v8 | 0.42 | 0.15 | AN | N4 / FN |
| MNF, MNFN | each | nfet_01v8 | 0.42 | 0.15 | CLK | F / VSS, FN / VSS |
| MNI, MNIN | each | nfet_01v8 | 0.42 | 0.15 | X, XN | Y / VSS, YN / VSS |
| MPP, MPPN | each | pfet_01v8 | 0.42 | 0.15 | CLK | X / VDD, XN / VDD |
| MPK, MPKN | each | pfet_01v8_hvt | 0.42 | 1.00 | Y, YN | X / VDD, XN / VDD |
| MPI, MPIN | each | pfet_01v8 | 0.84 | 0.15 | X, XN | Y / VDD, YN / VDD |

The lower chain's pads run A, BN, B, AN on tracks 4, 6, 8 and 10, and the upper chain's A, B, BN, AN. The stacks pair the inputs differently in the two halves, so no order keeps all four on one track, and this one moves only the middle two.

These nets cross the shared VDD rail between the halves:

- A and AN, each as one met2 line on its track from the lower pin row (y = 1.02) to the upper one (y = 4.42).
- B and BN trade tracks 6 and 8. Each climbs from its lower pad, crosses the other in met3 on one of the four met3 tracks between the pin rows (y = 1.70, 2.38, 3.06 and 3.74), and reaches its upper pad on the odd track beside it, which is free away from the pin rows. A router loses those two met3 tracks over the slice.
- CLK. The two CLK lines are joined by a met2 strap on track 3 (x = 1.19) from y = 1.39 to 4.05, which stays between the pin rows.
- VSS. The two rails are joined by a met2 strap 0.14 um wide at x = 0.43 to 0.57, left of the Y and YN pads, widened to a via1 landing on each rail. A pad on track 1 would leave no room for it.

A net of our own cells must be joined in metal, because Magic never writes MUSTJOIN, so both straps are drawn in the slice even though a block joins its CLK lines and rails anyway. X, XN, Y and YN stay in their own halves, with Y in the lower pin row and YN in the upper.

The upper half's p-region is cut off from the lower row's p-taps by the n-well, so arrays of dp_xor2 are two rows tall, with a dp_tapend and a dp_tapend flipped about VDD in every tap column. dp_pairs places flipped one-row slices beside the upper half. This is a paper plan for release 3, and the crossing of B and BN is the part that most needs DRC and LVS of the drawn slice to confirm it.

### dp_clkdrv

The precharge clock driver buffers CK onto the row's CLK line with two inverters. The row driver is inv_8-class (5.20 um of nfet and 8.00 um of pfet) to drive a 32-bit row, and the first stage is a fifth of it. The slice stands at the left end of a row, followed by a dp_tapend. It is drawn, 19 met2 tracks (6.46 um) wide, and the tables give it as drawn.

The load of a 32-bit row was estimated from the extracted netlists of `signoff run signoff/slices.toml` in `make test` on the commit that adds these figures. The CLK net of a tapped bit carries 1.48 to 1.55 fF of wiring (dp_and2_tapped, dp_or4_tapped, dp_mux2_tapped) and that of dp_tapend 0.13 fF, so a bit adds about 1.3 fF of wire and two gates of 0.42 x 0.15 um (MPP and MNF), about 0.7 fF each with their overlap. A row of 32 bits and 7 dp_tapend slices then loads the driver with about 90 fF. The CLK line is 0.28 um of met1 over 138 um, about 490 squares or 60 ohm, so the wire's own delay is a few picoseconds and the driver sets the slew. The row driver's 8.00 um of pfet is that of clkbuf_8's output stage, whose tt Liberty tables run to a load of 0.91 pF, ten times this one. The slew bench of the margin work measures the 20 to 80% slew against its 150 ps bound at tt and ss.

| device | type | fingers x W | L | gate | drain / source | diffusion x (um) | gate centres x (um) |
|---|---|---|---|---|---|---|---|
| MN1 | nfet_01v8 | 2 x 0.52 | 0.15 | CK | CKB / VSS | 0.37 to 1.54 | 0.735, 1.175 |
| MP1 | pfet_01v8 | 2 x 0.80 | 0.15 | CK | CKB / VDD | 0.37 to 1.54 | 0.735, 1.175 |
| MN2 | nfet_01v8 | 10 x 0.52 | 0.15 | CKB | CLK / VSS | 1.25 to 5.94 | 1.615 + 0.44 x k, k = 0 to 9 (to 5.575) |
| MP2 | pfet_01v8 | 10 x 0.80 | 0.15 | CKB | CLK / VDD | 1.25 to 5.94 | as MN2 |

Each row is one diffusion from x = 0.37 to 5.94 um, 0.29 + 12 x 0.44 = 5.57 um long, the nfet row at y = 0.325 to 0.845 and the pfet row at y = 1.605 to 2.405. Every nfet finger and the pfet finger above it share one poly stripe from y = 0.195 to 2.535. The thirteen contact columns are 0.29 um wide and centred on x = 0.515 + 0.44 x i.

| columns i | x (um) | nets |
|---|---|---|
| 0, 2, 4 to 12 | 0.515, 1.395, 2.275 to 5.795 | VSS in the nfet row and VDD in the pfet row |
| 1 | 0.955 | CKB |
| 3, 5 to 11 | 1.835, 2.715 to 5.355 | CLK |

Column 2 (x = 1.25 to 1.54) is the source shared by the two stages. A W 0.52 column holds one licon and a W 0.80 column two.

The vertical stack between the rails is as follows.

| band | y (um) |
|---|---|
| nfet diffusion | 0.325 to 0.845 |
| nfet source li1, down to the rail mcon | to 0.765 |
| gate bars, poly | 0.985 to 1.255 |
| gate licons, npc | 1.035 to 1.205, 0.935 to 1.305 |
| pad li1 | 0.955 to 1.285 (the CK pad from 0.935) |
| CKB, met1 | 1.005 to 1.235 |
| CLK line, met1 | 1.39 to 1.67 |
| pfet source li1, up to the rail mcon | from 1.585 |
| pfet diffusion | 1.605 to 2.405 |

The gate licons are 0.19 um over the nfet diffusion (licon.14) and 0.40 um under the pfet diffusion, where licon.9 asks for 0.235 um. Each stage has one poly comb whose bar runs between the rows. The first stage bar runs from x = 0.345 to 1.25 um and holds one pad over column 0, centred on the CK track at x = 0.51. The row driver bar runs from 1.54 to 5.96 um and holds five pads, over columns 4, 6, 8, 10 and 12. The two bars end 0.29 um apart beside column 2, so that column has no pad.

The nets run as follows:

- VSS and VDD. Every source column climbs or drops in li1 to a rail mcon.
- CLK. Every CLK column is one li1 line from y = 0.305 to 2.425 um, crossing the bar, and takes an mcon under the CLK line at y = 1.53.
- CKB. Column 1 is one li1 line like the CLK columns. It takes an mcon at y = 1.12 onto the CKB met1 line, which runs from x = 0.81 to 5.94 um over the CLK columns and takes an mcon on each of the five row driver pads.
- CK. The pin stack on met2 track 1 (x = 0.51) lands on the first stage pad.

| port | index | layer | place | direction, use |
|---|---|---|---|---|
| CK | 1 | met2 | pad on track 1, x = 0.37 to 0.65, y = 0.835 to 1.205 | input, signal |
| CLK | 2 | met1 | the frame's CLK line | output, clock |
| VDD | 3 | met1 | top rail | inout, power |
| VSS | 4 | met1 | bottom rail | inout, ground |

The slice is 6.46 x 2.72 = 17.57 um². In the GDS that Magic writes, nsdm and psdm run from x = 0.245 to 6.065 um, nsdm from y = 0.20 and psdm to 2.53, so the implants stay at least 0.19 um inside every edge. Poly ends 0.345 um from the left edge, 0.50 um from the right edge, 0.195 um from the bottom edge and 0.185 um from the top edge. li1 keeps 0.425 um from the left edge and 0.58 um from the right edge.

We checked it with `make cells SLICES="dp_tapend dp_clkdrv" ARRAYS="dp_clkdrv_tapped"` and `signoff run signoff/slices.toml --only drc,lvs,pex,lef,original,logic`. dp_clkdrv_tapped passes drc (the kit's KLayout deck with FEOL and BEOL on, and Magic's full rules), lvs (4 devices and 4 ports match), pex (7.144 fF of wiring), original and logic at tt and ss (24 steps agree). Its area figure is 20.346 um². Bola reports no finding on the slice from its GDS or from its .mag.

Rows mirrored about VDD and about VSS were checked in a trial outside the project, which is not kept. Rows of dp_tapend, dp_clkdrv and dp_tapend were placed from the slices' own GDS with the straps of a block, and rows of dp_clkdrv and dp_tapend without straps. Each kind was stacked two rows high with either rail shared, and three rows high. In further arrays one row was shifted by two dp_tapend widths, so that the driver faced the other row's driver and dp_tapend slices. All ten pass the kit's KLayout deck and the drc check of signoff.

The drawn slice differs from the paper plan in these ways:

- The chains are painted directly, in Magic's diffusion, poly, contact and li1 types, rather than built from one-finger generator cells. Each row is then one diffusion with shared columns, and draw::mos only places an nfet with its own gate pad, which the chain has no room for. The implants come from Magic's GDS output.
- CK sits on met2 track 1 (x = 0.51). The CKB line ends 0.06 um past its mcon on column 1 and must keep 0.14 um of met1 from the CK pin's met1 pad (x = 0.35 to 0.67). That puts column 1 no further left than x = 0.955, so the chain starts 0.37 um from the left edge and ends 0.52 um from the right edge. On track 2 the chain would end at 6.28 um, past the side clearance. The slice needs 0.37 + 5.57 + 0.315 = 6.255 um, so 19 tracks is the least width. The generator works out the chain's start from the pin track and stops if diffusion comes closer than 0.315 um to a side edge.
- The nfet source contacts are cut short at y = 0.685, so that their li1 stops 0.17 um under the CK pad, which reaches down to the pin's mcon.
- The first stage has one drain column (column 1), shared by its two fingers, and so takes one mcon onto CKB.

The slew bench (clkdrv_slew) is still to come with the margin benches, and the two-row driver of DR12 is held back in case it asks for a larger row driver.

### dp_tie

HI and LO are held by a cross-coupled pair. Leakage of the two off devices settles it at power-up with HI high and LO low, and both devices then hold their outputs. The slice is one bit wide, so that it stands in a bit's column like any other slice, and carries the CLK line through.

| device | type | W | L | gate | drain / source | gate centre x (um) |
|---|---|---|---|---|---|---|
| MNL | nfet_01v8 | 0.42 | 0.15 | HI | LO / VSS | 1.16 |
| MPH | pfet_01v8 | 0.42 | 0.15 | LO | HI / VDD | 2.80 |

MNL has its pad on top. MPH's poly runs down into a pad of its own in the nfet pad row, 1.64 um right of MNL's, so that the two pads of different nets keep the npc spacing with room for li1 between them. LO climbs in li1 from MNL's drain to MPH's pad, and HI comes down from MPH's drain to MNL's pad. HI sits on met2 track 4 (1.53) and LO on track 8 (2.89). It is a paper plan for release 3.

### dp_tapend and dp_spacer

Neither has devices. dp_tapend is drawn. It is 1.02 um wide and holds a p-tap and an n-tap, 0.25 x 0.41 um, centred on x = 0.51 at y = 0.52 and 2.20, each tied to its rail, with their implants 0.19 um inside every edge. dp_spacer is one bit wide and holds the rails, the n-well and the CLK line, so that a row keeps its bit columns where a bit is left out. It is drawn in release 3.

## Fit

| slice | width (um) | nfet row (um) | pfet row (um) | available (um) | fits |
|---|---|---|---|---|---|
| dp_and2 | 4.08 | 2.17 (drawn span 0.315 to 2.485) | 3.45 (drawn span 0.315 to 3.765) | 3.45 | yes, drawn |
| dp_or4 | 4.08 | 3.33 (drawn span 0.315 to 3.645) | 3.45 (drawn span 0.315 to 3.765) | 3.45 | yes, drawn |
| dp_mux2 | 4.08 | 3.45 (drawn span 0.315 to 3.765) | 3.45 (drawn span 0.315 to 3.765) | 3.45 | yes, drawn |
| dp_clkdrv | 6.46 | 5.57 (drawn span 0.37 to 5.94) | 5.57 (drawn span 0.37 to 5.94) | 5.83 | yes, drawn |
| dp_tapend | 1.02 | none | none | none | yes, drawn |
| dp_or8 | 8.16 | 6.68 | 1.21 and 1.58 | 7.53 | yes |
| dp_ao22 | 4.08 | 3.33 | 3.45 | 3.45 | yes |
| dp_xor2 | 4.08 (5.44 tall) | 3.33 each half | 3.45 each half | 3.45 | yes |
| dp_tie | 4.08 | 0.73 | 0.73 | 3.45 | yes |
| dp_spacer | 4.08 | none | none | none | yes |

At P = 4.08 um the pitch is set by dp_mux2, whose chain and pfet row both fill the 3.45 um between the side clearances. dp_and2 and dp_or4 have the same pfet row, because the keeper's 1.58 um diffusion and the head's 1.21 um pfet diffusion take the whole width between them. The release 3 plans reuse the chain and the head, and only dp_or8, with nine pins, needs two bits. These numbers cover device footprints, pads and the main wiring. Whether every planned slice also wires up in li1 and met1 is settled by DRC and LVS of the drawn slice.

## Status

The five slices of release 1 are drawn in this frame: dp_and2, dp_or4, dp_mux2, dp_clkdrv and dp_tapend. Their sign-off cells and arrays are listed in signoff/slices.toml and signoff/blocks.toml, and what they pass is recorded in signoff/pending by what is still open. dp_or8, dp_ao22, dp_xor2, dp_tie and dp_spacer are paper plans for release 3.
