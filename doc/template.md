# Slice template

Every slice of the dp library is drawn in the same frame. A one-bit slice is one bit pitch P = 7.82 um wide and H = 2.72 um tall. The nfet row sits in the lower half and the pfet row in the n-well that covers the upper half. Gate contacts in both rows face the middle, where the CLK line runs over the pfet gate pads. VSS runs along the bottom edge and VDD along the top, so rows stack upward with every second row flipped about x and neighbouring rows sharing a rail.

A row is dp_clkdrv, dp_tapend, then groups of at most three bits, each closed by a dp_tapend. Every generator reads the numbers below from slices/template.tcl, which stops before anything is drawn if a number is off the 0.005 um manufacturing grid, if H is not a whole multiple of 0.68 um, if the CLK centre is off the met1 tracks or if the pin row is off the met3 tracks.

The first frame was 4.08 um tall and left most of dp_and2 empty. We cut it to 2.72 um, so a one-bit slice is 21.3 um² instead of 31.9 um², and P stays 7.82 um.

## Frame

Tracks are those of sky130_fd_sc_hd, counted from the slice's lower left corner: met1 at y = 0.17 + i x 0.34, met2 at x = 0.23 + k x 0.46 and met3 at y = 0.34 + j x 0.68.

| quantity | value | reason |
|---|---|---|
| bit pitch P | 7.82 um | 23 met1 tracks and 17 met2 tracks, so the met2 pins of every bit fall on the block's met2 tracks |
| slice height H | 2.72 um | 8 x 0.34 and 4 x 0.68, so a row flipped about a rail keeps its met1 and met3 tracks (a pin on met3 track y = 1.02 lands on 4.42 = 0.34 + 6 x 0.68 in the flipped row above) |
| rails | met1, 0.26 um inside each edge | the met1 landing of M1M2_PR (0.32 x 0.26) fits on a rail, and flipped rows share a 0.52 um rail |
| rail mcon | centre 0.18 um from the edge | mirrored rows put two rail mcons face to face 0.19 um apart. The rail is widened to 0.295 um over 0.29 um around each one to enclose it |
| n-well | y = 1.36 (H/2) to the top edge, full width | wells merge across bits and across rows that share VDD |
| CLK line | met1, 0.28 um wide, centred on y = 1.53 (met1 track 4) | runs end to end through every slice of a row and takes a via1. It lies over the pfet gate pads |
| signal pin | met2 pad 0.28 x 0.37 um centred on a met2 track and on y = 1.02 (met3 track 1) | the pad is the met2 landing of M2M3_PR, so a via2 fits on every pin |
| pin stack | mcon (0.17), met1 pad 0.32 x 0.26, via1 drawn 0.26 (one 0.15 cut) | carries a pin down to li1 |
| nfet row origin | y = 0.195 | puts the gate pad of a W 0.42 nfet at y = 1.02, so an input pin stack sits right over its gate |
| pfet row origin | y = 1.36 | puts the pfet gate pads under the CLK line. The generator's own n-well reaches below 1.36 where a pfet sits lower, and is cut back to the frame after flattening |
| highest pfet diffusion edge | y = 2.405 | psdm then ends 0.19 um under the top edge |
| side clearance | diffusion 0.315 um from each side edge | implants, which reach 0.125 um past diffusion, stay 0.19 um inside the edge |
| implant inset | nsdm, psdm and hvtp 0.19 um inside every edge | any two neighbours, side by side or mirrored about a shared rail, leave the 0.38 um of the kit's rules nsdm.1, psdm.1 and hvtp.2 |
| tap inset | tap centres at least 0.52 um from the top and bottom edges | a 0.41 um tap and its implant then end 0.19 um inside the edge |
| least W, least L | 0.42 um, 0.15 um | slices carry no standard-cell marker. The drawing procedures refuse a narrower device, because the generator only prints a message and draws 0.42 um |
| keeper | pfet_01v8_hvt, W 0.42, L 1.00 | its 1.58 um diffusion sets the pfet row. Its contention margin is measured by the margin benches |
| dp_tapend | 0.92 um (two met2 tracks), taps 0.25 x 0.41 um at y = 0.52 and 2.20 | holds the two 0.32 um met2 supply straps of a multi-row block. A 0.25 um tap encloses its licon by 0.04 um across the row and 0.12 um along it (the kit's rule licon.7), and its implant ends 0.21 um inside each side edge |
| dp_clkdrv, dp_tie, dp_spacer widths | whole multiples of 0.46 um | the bits that follow stay on the met2 tracks |
| taps | one dp_tapend after every 3 bits and at each row end | no diffusion is more than 12.2 um from a tap, against 15 um in the kit's rules LU.2 and LU.3 |

The tap centres of a three-bit group are 0.46 + 3 x 7.82 + 0.46 = 24.38 um apart, so no diffusion is more than 12.19 um from a tap centre along the row. The worst vertical offset is a pfet diffusion edge at 1.54 um against the n-tap centre at 2.20 um, which gives sqrt(12.19² + 0.66²) = 12.21 um.

## Vertical stack

These are the bands of dp_and2 as drawn, in um from the bottom edge.

| band | y (um) |
|---|---|
| VSS rail, met1 | 0 to 0.26 (0.295 at rail mcons) |
| nfet diffusion, W 0.42 (generator origin 0.195) | 0.325 to 0.745 |
| nfet gate pads, li1 | 0.935 to 1.105 (poly to 1.185, npc 0.835 to 1.205) |
| signal pins on y = 1.02, met1 pad and met2 pad | 0.89 to 1.15 and 0.835 to 1.205 |
| n-well | 1.36 to 2.72 |
| CLK line, met1 | 1.39 to 1.67 |
| pfet gate pads, li1 | 1.455 to 1.625 (poly from 1.375, npc 1.355 to 1.725) |
| pfet diffusion, W 0.42 (generator origin 1.36) | 1.86 to 2.28 |
| MPI diffusion, W 0.84 | 1.565 to 2.405 |
| VDD rail, met1 | 2.46 to 2.72 (from 2.425 at rail mcons) |

An nfet's diffusion must stay between 0.315 um and 1.02 um (0.34 um under the n-well, the kit's rule diff/tap.9), and a pfet's between 1.54 um (0.18 um inside the n-well, diff/tap.8) and 2.405 um. Poly ends 0.13 um past the diffusion, at 0.195 and 2.535 um in dp_and2, so mirrored rows keep poly 0.37 um apart across VDD and 0.39 um across VSS.

The nfet and pfet pad rows are only 0.15 um apart in npc and 0.19 um apart in poly, under the 0.27 um and 0.21 um of the kit's rules npc.2 and poly.2. An nfet pad and a pfet pad therefore never share x. We keep them at least 0.27 um apart in x in npc. Both the kit's KLayout deck and Magic's full rules measure spacing at corners as a true distance. In a trial layout outside the project, which is not kept, Magic flagged two poly shapes 0.15 um and 0.14 um apart diagonally and passed two that were 0.175 um and 0.19 um apart, and dp_or8 relies on the second case.

## Devices

Devices are Magic's sky130 generator cells (nf 1, guard 0), placed by the drawing procedures. Generator cells of more than one finger contact every gate, alternating top and bottom, and their pads, poly and wells do not fit 2.72 um (DR12), so every device is built from one-finger cells. dp_clkdrv draws its chains of fingers in Magic's own layer types, because draw::mos keeps an nfet's gate pad.

| device | diffusion width |
|---|---|
| nfet_01v8 or pfet_01v8, L 0.15 | 0.73 um (a 0.29 um contact column each side of the gate) |
| pfet_01v8_hvt, L 1.00 | 1.58 um |
| chain of n gates with the slice's pads on one side | 0.25 + 0.48 x n um (1.21 at n = 2, 2.17 at 4, 4.09 at 8) |
| chain of n gates without pads in the chain | 0.29 + 0.44 x n um |
| separate diffusions | 0.27 um apart |

A one-bit slice has 7.82 - 2 x 0.315 = 7.19 um of width for each row. Gates are joined or padded in one of three ways:

- Generator pads. An nfet has its pad on top (li1 0.33 um wide, centred on the gate) and a pfet at the bottom. These are used for single devices.
- Shared pads. A pfet and an nfet that share a gate net and an x share one pad. The pfet is drawn with the generator's contacts off (diffusion from origin + 0.31, poly 0.13 um past each end), and its poly runs down into the nfet's pad. dp_and2 does this for MPI and MNI. Two pads of their own there would put the poly contacts 0.055 um apart (the kit's rule licon.2). The new plans do the same for MPP and MNF, which are both on CLK.
- Chain pads. In a chain the generator's contacts are off and the slice draws a pad on top of every gate: licon 0.17 um, poly 0.27 x 0.33 um (the kit's rules licon.8 and licon.8a), li1 0.17 um wide and 0.33 um tall (li.5, and exactly the least area of li.6), with npc merged along the chain. Pads sit 0.08 um above the generator's height (licon from 1.015 um over a W 0.42 diffusion), because at the generator's height the pad li1 comes 0.10 um from the li1 of the contact columns below and fails li.3, as drawn in dp_or4. They are 0.48 um apart, so poly keeps 0.21 um between pads and every column is 0.33 um wide. At the generator's 0.44 um gate pitch two pads on one side are too close, and a pad below the diffusion does not fit (see dp_or8).

Only devices of equal W share a column, because where a wider diffusion steps out next to a narrow gate, Magic reports poly.4 and licon.14. The kit's rule hvtp.4 keeps a keeper's gate 0.36 um from any other pfet gate, so a keeper never shares a column.

Every interior column of a chain lies between two pads, so its li1 can only go down, or up through an mcon to met1. A slice has room for one met1 bar in the nfet row, at y = 0.445 to 0.675 (0.15 um above the widened VSS rail and 0.215 um under the pin met1 pads). Interior columns therefore carry VSS, which drops to the rail in li1, stack nodes that need no connection, or the one net on that bar. End columns and separate devices are joined in li1, and a net that must reach the pfet row climbs in li1 between two nfet pads and under the CLK line. In the pfet row, the drains of MPP and MPK are joined by met1 at y = 2.07, as in dp_and2.

## Device plans

All domino slices are footed unless stated. Every one contains a precharge pfet, a half keeper driven by the output and a high-skew output inverter. The single-rail slices share the devices below, and their own tables list the rest. X is the dynamic node and F the foot node.

| device | type | W | L | gate | drain / source |
|---|---|---|---|---|---|
| MPP | pfet_01v8 | 0.42 | 0.15 | CLK | X / VDD |
| MPK | pfet_01v8_hvt | 0.42 | 1.00 | Y | X / VDD |
| MPI | pfet_01v8 | 0.84 | 0.15 | X | Y / VDD |
| MNI | nfet_01v8 | 0.42 | 0.15 | X | Y / VSS |
| MNF | nfet_01v8 | 0.42 | 0.15 | CLK | F / VSS |

MPP, MPI and MPK are separate diffusions, 0.73 + 0.73 + 1.58 + 2 x 0.27 = 3.58 um of the pfet row. Every pull-down nfet is W 0.42, L 0.15, except the select devices of dp_mux2 (W 0.64). MPI always stands over MNI and shares its pad. MPK stands beside MPI, and Y reaches MPK's pad in li1 at the pfet pad height from the jog beside MNI's drain, passing under one of MPK's contact columns. MPK is on the right in every plan but dp_or8 and the drawn dp_mux2.

dp_and2, dp_or4, dp_mux2, dp_clkdrv and dp_tapend are drawn, and their sections give them as drawn. The other five plans are paper plans, to be settled by DRC and LVS of each drawn slice in the release that draws it.

### dp_and2

Y = A & B. This slice is drawn, and the table gives its diffusion extents. The generator puts an nfet's diffusion at its origin and a pfet's 0.18 um to the right of it.

| device | type | W | L | gate | drain / source | diffusion x (um) | gate centre x (um) |
|---|---|---|---|---|---|---|---|
| MNF | nfet_01v8 | 0.42 | 0.15 | CLK | N2 / VSS | 0.40 to 1.13 | 0.765 |
| MNB | nfet_01v8 | 0.42 | 0.15 | B | N1 / N2 | 1.705 to 2.435 | 2.07 |
| MNA | nfet_01v8 | 0.42 | 0.15 | A | X / N1 | 3.085 to 3.815 | 3.45 |
| MNI | nfet_01v8 | 0.42 | 0.15 | X | Y / VSS | 4.505 to 5.235 | 4.87 |
| MPP | pfet_01v8 | 0.42 | 0.15 | CLK | X / VDD | 2.395 to 3.125 | 2.76 |
| MPI | pfet_01v8 | 0.84 | 0.15 | X | Y / VDD | 4.505 to 5.235 | 4.87 |
| MPK | pfet_01v8_hvt | 0.42 | 1.00 | Y | X / VDD | 5.58 to 7.16 | 6.37 |

The nfet row spans 0.40 to 5.235 um (4.835 um) and the pfet row 2.395 to 7.16 um (4.765 um), both inside the 0.315 to 7.505 um band. MPP stands halfway between the A and B pads, so its npc clears both by 0.32 um. Its gate contact lies inside the CLK line. MPI has no gate contact, and its poly runs down into MNI's pad. X comes down from MNA's drain in li1 beside MPP's pad and under CLK, and met1 only joins the MPP and MPK drains. Pins A and B sit on met2 tracks 7 and 4, right over their gates, and Y on met2 track 11.

This slice passes DRC (the kit's KLayout deck with FEOL on, and Magic's full rules) and LVS between taps, in three-bit rows and in rows mirrored about VDD and about VSS, all placed from the slices' own GDS as instances.

### dp_or4

Y = A | B | C | D. This slice is drawn, and the table gives its diffusion extents. The four pull-downs form two pairs, [X | MNA | F | MNB | X] and [X | MNC | F | MND | X], each sharing F in its middle column.

| device | type | W | L | gate | drain / source | diffusion x (um) | gate centre x (um) |
|---|---|---|---|---|---|---|---|
| MNF | nfet_01v8 | 0.42 | 0.15 | CLK | F / VSS | 0.645 to 1.375 | 1.01 |
| MNA | nfet_01v8 | 0.42 | 0.15 | A | X / F | 1.645 to 2.855, shared with MNB | 2.01 |
| MNB | nfet_01v8 | 0.42 | 0.15 | B | X / F | | 2.49 |
| MNC | nfet_01v8 | 0.42 | 0.15 | C | X / F | 3.125 to 4.335, shared with MND | 3.49 |
| MND | nfet_01v8 | 0.42 | 0.15 | D | X / F | | 3.97 |
| MNI | nfet_01v8 | 0.42 | 0.15 | X | Y / VSS | 4.605 to 5.335 | 4.97 |
| MPP | pfet_01v8 | 0.42 | 0.15 | CLK | X / VDD | 0.645 to 1.375 | 1.01 |
| MPI | pfet_01v8 | 0.84 | 0.15 | X | Y / VDD | 4.605 to 5.335 | 4.97 |
| MPK | pfet_01v8_hvt | 0.42 | 1.00 | Y | X / VDD | 5.68 to 7.26 | 6.47 |

The nfet row spans 0.645 to 5.335 um (4.69 um, as planned) and the pfet row 0.645 to 7.26 um (6.615 um), both inside the 0.315 to 7.505 um band. Each pair is two one-finger generator cells 0.48 um apart with their gate contacts off, and slices::dp_or4_pair draws their pads. The two middle contacts overlap into one column 0.21 um wide. MPP stands over MNF and MPI over MNI, each with its poly running down into the nfet's pad, so MPK's pad is the only pad in the pfet row. MPP's diffusion is level with MPK's (1.86 to 2.28 um).

The nets run as follows:

- F. MNF's drain and the two middle columns take mcons onto the met1 bar of the nfet row (x = 1.085 to 3.875 um, y = 0.445 to 0.675 um).
- X. Three li1 risers climb between the pads, each 0.17 um from the pad beside it. They stand at x = 1.585, 2.905 and 4.225 um (0.17 um wide). The middle one rises from li1 that fills the whole gap between the pairs (2.625 to 3.355 um) over the contact height, because a riser alone there would leave notches of 0.11 um against the two contacts. The last one also runs across at the pad height into MNI's pad. li1 at y = 1.985 to 2.155 um joins the risers to MPP's drain, and met1 at y = 2.07 um carries X from the last riser over MPI to MPK's drain.
- Y. As in dp_and2, li1 climbs beside the MNI and MPI drains and reaches MPK's pad at the pfet pad height, under MPK's left contact column. A stub at the pin height leads to the Y pin.
- CLK. MNF's pad takes an mcon and met1 up into the CLK line, and MPP's gate is the poly above that pad.

| pin | met2 track | x (um) | from its gate (um) |
|---|---|---|---|
| A | 4 | 2.07 | 0.06 |
| B | 5 | 2.53 | 0.04 |
| C | 7 | 3.45 | 0.04 |
| D | 8 | 3.91 | 0.06 |
| Y | 12 | 5.75 | |

The pin mcon widens the pad li1 towards the pin, and neighbouring pin met1 pads are 0.14 um apart. The slice is 7.82 x 2.72 um, 21.3 um², the same as dp_and2.

We changed three things from the paper plan:

- The chain pads sit 0.08 um higher than the generator's pads, with licon at y = 1.015 to 1.185 um, poly and li1 at 0.935 to 1.265 um and npc at 0.915 to 1.285 um. A chain pad's li1 is 0.17 um wide, so it must overlap the licon by 0.08 um above and below (li.5). At the plan's height (li1 from 0.855 um) it comes 0.10 um from the generator's li1 on the source and drain contacts, which reaches 0.765 um. A trial build with the pads at that height, checked through signoff's DRC, gave 16 li.3 errors in the KLayout deck and 16 in Magic. The raised pad keeps 0.17 um above the contacts' li1, and the pin mcon (0.935 to 1.105 um) still lands inside its li1. The chain pads of the Devices section need the same change for dp_mux2, dp_ao22 and dp_xor2.
- X reaches MPP's drain in li1 rather than in met1, so met1 only joins the last riser to MPK's drain.
- Y sits on met2 track 12 with a stub, because on track 11 its mcon would stand 0.07 um from MNI's pad.

This slice passes DRC (the kit's KLayout deck with FEOL on, and Magic's full rules), LVS (9 devices and 8 ports match), extraction, the originality check and the logic check at tt and ss (225 steps agree) in dp_or4_tapped, from `signoff run signoff/slices.toml --only drc,lvs,pex,lef,original,logic`. The lef check and the port order of LVS read lef/dp_or4_tapped.lef, which `make lef` writes. dp_or4_x3 passes DRC in `signoff run signoff/blocks.toml --only drc`. A scratch row of dp_and2 and dp_or4 slices, and the same row mirrored about VDD and about VSS, all placed from the slices' own GDS, passed both decks through signoff's DRC with a configuration outside the project. Bola reports 0 findings on dp_or4 from its GDS and from its .mag.

### dp_mux2

Y = S & D1 | SN & D0. S and SN are a one-hot pair settled before evaluate and the data arrive late, so the data devices stand next to X and the select devices next to F. This slice is drawn, and the table gives its diffusion extents.

The two kinds of pull-down are sized apart. The select devices are W 0.64 and the data devices W 0.42.

- S is on before CLK rises, so the foot discharges F and N1 together at the clock edge. When D1 then rises, only X is left to discharge, through MND1 and MNS in series, and the select device's width shortens that late path.
- MNS and MNSN have no terminal on X, so their width adds no capacitance to the dynamic node. The data devices do have their drains on X, and at the least width they keep X light and put the least load on the domino stage that drives D0 and D1.
- A select line feeds one gate in every bit, and it is settled early, so its larger gate load costs no delay in evaluate.
- N1 and N0 grow with the select width. An evaluate with a data device on and its select device off shares their charge with X, which the charge-sharing bench of the margin work measures.

W 0.64 is close to the most the nfet row takes, because an nfet's diffusion must end below 1.02 um and its pad then rises above the pin row.

| device | type | W | L | gate | drain / source | diffusion x (um) | gate centre x (um) |
|---|---|---|---|---|---|---|---|
| MND1 | nfet_01v8 | 0.42 | 0.15 | D1 | X / N1 | 0.815 to 1.545 | 1.18 |
| MNS | nfet_01v8 | 0.64 | 0.15 | S | N1 / F | 1.815 to 2.545 | 2.18 |
| MNF | nfet_01v8 | 0.42 | 0.15 | CLK | F / VSS | 3.425 to 4.155 | 3.79 |
| MNI | nfet_01v8 | 0.42 | 0.15 | X | Y / VSS | 4.425 to 5.155 | 4.79 |
| MND0 | nfet_01v8 | 0.42 | 0.15 | D0 | X / N0 | 5.425 to 6.155 | 5.79 |
| MNSN | nfet_01v8 | 0.64 | 0.15 | SN | N0 / F | 6.425 to 7.155 | 6.79 |
| MPK | pfet_01v8_hvt | 0.42 | 1.00 | Y | X / VDD | 1.575 to 3.155 | 2.365 |
| MPP | pfet_01v8 | 0.42 | 0.15 | CLK | X / VDD | 3.425 to 4.155 | 3.79 |
| MPI | pfet_01v8 | 0.84 | 0.15 | X | Y / VDD | 4.425 to 5.155 | 4.79 |

The nfet row spans 0.815 to 7.155 um (6.34 um) and the pfet row 1.575 to 5.155 um (3.58 um). Every device has a diffusion of its own, 0.27 um from the next. The diffusions of MNS and MNSN reach 0.965 um, and their generator pads sit at 1.155 to 1.325 um in li1, above the pin row. The pfets are drawn without gate contacts. MPP and MPI share the pads of MNF and MNI, and MPK has a pad drawn by the slice, so it is the only pfet pad.

The nets run as follows:

- N1, N0 and the F node between MNS and MNF are li1 jumpers along the bottom of the nfet row. The met1 bar at y = 0.445 to 0.675 carries F on from MNF's drain to MNSN's right column.
- X leaves MND1 on the left and climbs in li1 at x = 0.675 to 0.845 to MPK's drain. From MND0's left column it runs at pad height into MNI's pad and climbs beside MPI at x = 5.285 to 5.455. Met1 at y = 1.925 to 2.215 joins that riser to the drains of MPP and MPK.
- Y leaves MNI on its left in a column at x = 4.285 to 4.455, which runs up to MPI's drain and carries the Y pin. It reaches MPK's pad at the pfet pad height, passing under MPP's contacts.
- CLK comes down from the CLK line in met1 to MNF's pad, and MPP's poly runs down into the same pad.
- S and SN each drop from the pin row in li1, 0.19 um wide, between the data pad on the left and the select device's own N1 or N0 column on the right (x = 1.515 to 1.705 and 6.125 to 6.315). The drop turns into the raised pad at pad height, 0.17 um above that column.

MPK's pad is a poly square of 0.33 um with one licon, centred on x = 2.82 in the pfet pad row and joined to the bottom of the gate. Its npc (2.635 to 3.005 um) stands 0.27 um from that of the raised MNS pad, and the raised MNSN pad has no pfet pad near it.

| pin | met2 track | x (um) | lands on |
|---|---|---|---|
| D1 | 2 | 1.15 | MND1 pad |
| S | 3 | 1.61 | S drop |
| Y | 9 | 4.37 | Y column |
| D0 | 12 | 5.75 | MND0 pad |
| SN | 13 | 6.21 | SN drop |

These tracks fix the device origins, so no device can be moved alone.

We changed the paper plan in four places:

- MNS and MNSN are W 0.64, so the chain of four no longer holds. The six nfets stand apart at a pitch of at least 1.0 um, and the nfet row grows from 4.17 um to 6.34 um.
- MPK no longer fits right of MPI. It would end 2.215 um right of MNI's gate, which would then have to stand at 5.29 um or less, while five nfets to its left put it at 5.68 um. MPK stands left of MPP instead, over MNS, with its own pad, and Y leaves MNI on its left as in the dp_or8 plan.
- A pin mcon does not fit under a raised pad, because the device's own contact columns reach 0.985 um in li1. S and SN therefore land beside their devices, and the pins take tracks 2, 3, 9, 12 and 13 instead of four neighbouring tracks.
- Only one end of X climbs to met1. The other climbs in li1 straight to MPK's drain.

After `make cells SLICES="dp_tapend dp_mux2" ARRAYS="dp_mux2_tapped dp_mux2_x3"`, `signoff run signoff/slices.toml --only drc,lvs,pex,lef,original,logic` gives these results for dp_mux2_tapped: no DRC violation, 9 devices and 8 ports matched in LVS, 8.444 fF of wiring, different from all 1170 kit cells, and 192 logic steps in agreement at tt and at ss. The lef check and the port order of LVS read lef/dp_mux2_tapped.lef, which is committed by `make lef`. `signoff run signoff/blocks.toml --only drc` passes dp_mux2_x3, and `bin/bola` reports 0 findings on dp_mux2 from its GDS and from its .mag. Two-row arrays of dp_and2 and dp_mux2 in groups of three bits, flipped about VDD and about VSS, and a three-row array were assembled by slices/assemble.py from a layout list outside the project, and they are also clean in DRC.

### dp_ao22

Y = A1 & A2 | B1 & B2, two 2-stacks over the foot.

| device | type | W | L | gate | drain / source |
|---|---|---|---|---|---|
| MNA1 | nfet_01v8 | 0.42 | 0.15 | A1 | X / N1 |
| MNA2 | nfet_01v8 | 0.42 | 0.15 | A2 | N1 / F |
| MNB2 | nfet_01v8 | 0.42 | 0.15 | B2 | N2 / F |
| MNB1 | nfet_01v8 | 0.42 | 0.15 | B1 | X / N2 |

This is the paper plan that dp_mux2 had before its select devices were widened, with other inputs, [X | MNA1 | N1 | MNA2 | F | MNB2 | N2 | MNB1 | X]. The nfet row uses 4.17 um and the pfet row 3.58 um. It fits on paper, to be settled when the slice is drawn in release 3.

### dp_or8

Y is the OR of A0 to A7. The slice is unfooted, so the inputs must be low during precharge. It has the common devices except MNF, so MPP keeps a pad of its own inside the CLK line, as in dp_and2. MPK stands left of MPI here, and Y leaves MNI on its left.

| device | type | W | L | gate | drain / source |
|---|---|---|---|---|---|
| MNA0 to MNA7 | nfet_01v8 | 0.42 | 0.15 | A0 to A7 | X / VSS |

The first plan paired the pull-downs with pads on both sides and raised the diffusion to make room below. That no longer fits. The lower pads' npc must stay 0.135 um from the VSS edge to clear the mirrored row, so the diffusion starts at 0.595 um and a W 0.42 top reaches 1.015 um, at the n-well limit. The upper pads then sit at 1.205 to 1.375 um in li1, under the CLK line, where no mcon can land, and 0.08 um from the pfet pads.

The pull-downs are instead one chain with all pads on top, at the usual height:

[X | A0 | VSS | A1 | X | A2 | VSS | A3 | X | A4 | VSS | A5 | X | A6 | VSS | A7 | X]

It is 0.25 + 8 x 0.48 = 4.09 um long. The four interior VSS columns drop to the rail in li1. The five X columns take mcons to the met1 bar, which runs on to MNI's pad. The left end column climbs in li1 past the first pad to MPP's drain, which is joined to MPK's drain by met1 as in dp_and2.

The tight row is the pad row, because the eight pads cover 3.73 um in npc and no pfet pad may come within 0.27 um of them. The planned positions are below.

| device | diffusion x (um) | gate or pad |
|---|---|---|
| MPP | 0.315 to 1.045 | pad npc 0.495 to 0.865 |
| chain | 1.155 to 5.245 | gates at 1.52 + 0.48 x i, pad npc 1.335 to 5.065 |
| MPK | 4.90 to 6.48 | pad npc 5.335 to 6.045, 0.27 um from the chain |
| MNI, MPI | 6.75 to 7.48 | gate 7.115 |

- The riser from the left X column is 0.25 um clear of MPP's pad in li1 and 0.17 um from the first chain pad.
- MPK's poly starts at x = 5.19 and y = 1.375, and the last pad's poly ends at 5.015 and 1.185. They are 0.175 um apart in x and 0.19 um in y, 0.26 um apart in a straight line.
- MPI ends 0.34 um from the right edge, so the pad row has 0.025 um to spare.
- Pins A0 to A7 sit on met2 tracks 3 to 10 over their pads, 0.09 um at most from the gate, because the pads are 0.48 um apart and the tracks 0.46 um. The via1 landings of these pins are turned (0.26 x 0.32 um), so that the met1 pads stay at least 0.145 um apart. Y sits on track 13, reached in li1 from the jog beside MNI.
- CLK stays on met1 track 4. The input met1 pads end 0.21 um under it, and the chain's pads never reach the pfet pad row.

The nfet row uses 4.09 + 0.27 + 0.73 = 5.09 um of 7.19 um and the pfet row 3.58 um. It fits on paper, with the pad row as its tightest dimension, and DRC and LVS of the slice drawn in release 3 settle it.

### dp_xor2

Dual rail, Y = A ^ B and YN = !(A ^ B) from A, AN, B and BN. The slice is two rows tall (5.44 um) and starts on an unflipped row. Its upper half is flipped about the shared VDD rail. Each half is an AO22-like gate with its own foot, precharge, keeper and inverter. X pulls down through A & BN | AN & B in the lower half, and XN through A & B | AN & BN in the upper half.

| device | half | type | W | L | gate | drain / source |
|---|---|---|---|---|---|---|
| MNA1 | lower | nfet_01v8 | 0.42 | 0.15 | A | X / N1 |
| MNBN1 | lower | nfet_01v8 | 0.42 | 0.15 | BN | N1 / F |
| MNB1 | lower | nfet_01v8 | 0.42 | 0.15 | B | N2 / F |
| MNAN1 | lower | nfet_01v8 | 0.42 | 0.15 | AN | X / N2 |
| MNA2 | upper | nfet_01v8 | 0.42 | 0.15 | A | XN / N3 |
| MNB2 | upper | nfet_01v8 | 0.42 | 0.15 | B | N3 / FN |
| MNBN2 | upper | nfet_01v8 | 0.42 | 0.15 | BN | N4 / FN |
| MNAN2 | upper | nfet_01v8 | 0.42 | 0.15 | AN | XN / N4 |
| MNF, MNFN | each | nfet_01v8 | 0.42 | 0.15 | CLK | F / VSS, FN / VSS |
| MNI, MNIN | each | nfet_01v8 | 0.42 | 0.15 | X, XN | Y / VSS, YN / VSS |
| MPP, MPPN | each | pfet_01v8 | 0.42 | 0.15 | CLK | X / VDD, XN / VDD |
| MPK, MPKN | each | pfet_01v8_hvt | 0.42 | 1.00 | Y, YN | X / VDD, XN / VDD |
| MPI, MPIN | each | pfet_01v8 | 0.84 | 0.15 | X, XN | Y / VDD, YN / VDD |

Each half is the dp_ao22 plan, with a chain of four pull-downs, 4.17 um in the nfet row and 3.58 um in the pfet row. The lower chain's pads run A, BN, B, AN and the upper chain's A, B, BN, AN, because the stacks pair the inputs differently in the two halves.

These nets cross the shared VDD rail between the halves:

- A, AN, B and BN, each as one met2 line joining its pads in the lower pin row (y = 1.02) and the upper one (y = 4.42). A and AN run straight. B and BN must trade places, and there is no room in either half for a met1 crossing (about 0.94 um of height against the 0.51 um between CLK and VDD). BN therefore leaves its lower pad downward, runs in met2 under the B and AN pads, climbs on a free track beyond AN and comes back over the upper AN pad to its upper pad. B takes BN's old track with one met2 jog between the pin rows.
- CLK. Each half has the CLK line of its own row. The two lines are joined by a met2 strap on a track of its own, because the block joins the CLK lines of its rows anyway and a net of our own cells must be joined in metal.
- VSS, whose two rails are joined by a met2 strap for the same reason.

X, XN, Y and YN stay in their own halves, with Y in the lower pin row and YN in the upper. The slice uses nine met2 tracks of 17, and the two straps sit outside the tracks that BN's loop crosses.

The upper half's p-region is cut off from the lower row's p-taps by the n-well, so arrays of dp_xor2 are two rows tall, with a dp_tapend and a dp_tapend flipped about VDD in every tap column. dp_pairs places flipped one-row slices beside the upper half. Both halves fit with room to spare. This is a paper plan for release 3, and BN's loop is the part that most needs DRC and LVS of the drawn slice to confirm it.

### dp_clkdrv

The precharge clock driver buffers CK onto the row's CLK line with two inverters. The row driver is inv_8-class (5.20 um of nfet and 8.00 um of pfet) to drive a 32-bit row, and the first stage is a fifth of it. The slice stands at the left end of a row, followed by a dp_tapend. It is drawn, 14 met2 tracks (6.44 um) wide, and the tables give it as drawn.

The load of a 32-bit row was estimated from the extracted netlists of `signoff run signoff/slices.toml` in `make test` on the commit that draws the slice. The CLK net of a tapped bit carries 1.81 to 1.98 fF of wiring (dp_and2_tapped, dp_or4_tapped, dp_mux2_tapped) and that of dp_tapend 0.12 fF, so a bit adds about 1.6 fF of wire and two gates of 0.42 x 0.15 um (MPP and MNF), about 0.7 fF each with their overlap. A row of 32 bits and 12 dp_tapend slices then loads the driver with about 100 fF. The CLK line is 0.28 um of met1 over 261 um, about 930 squares or 120 ohm, so the wire's own delay is a few picoseconds and the driver sets the slew. The row driver's 8.00 um of pfet is that of clkbuf_8's output stage, whose tt Liberty tables run to a load of 0.91 pF, nine times this one. The slew bench of the margin work measures the 20 to 80% slew against its 150 ps bound at tt and ss.

| device | type | fingers x W | L | gate | drain / source | diffusion x (um) | gate centres x (um) |
|---|---|---|---|---|---|---|---|
| MN1 | nfet_01v8 | 2 x 0.52 | 0.15 | CK | CKB / VSS | 0.55 to 1.72 | 0.915, 1.355 |
| MP1 | pfet_01v8 | 2 x 0.80 | 0.15 | CK | CKB / VDD | 0.55 to 1.72 | 0.915, 1.355 |
| MN2 | nfet_01v8 | 10 x 0.52 | 0.15 | CKB | CLK / VSS | 1.43 to 6.12 | 1.795 + 0.44 x k, k = 0 to 9 (to 5.755) |
| MP2 | pfet_01v8 | 10 x 0.80 | 0.15 | CKB | CLK / VDD | 1.43 to 6.12 | as MN2 |

Each row is one diffusion from x = 0.55 to 6.12 um, 0.29 + 12 x 0.44 = 5.57 um long, the nfet row at y = 0.325 to 0.845 and the pfet row at y = 1.605 to 2.405. Every nfet finger and the pfet finger above it share one poly stripe from y = 0.195 to 2.535. The thirteen contact columns are 0.29 um wide and centred on x = 0.695 + 0.44 x i.

| columns i | x (um) | nets |
|---|---|---|
| 0, 2, 4 to 12 | 0.695, 1.575, 2.455 to 5.975 | VSS in the nfet row and VDD in the pfet row |
| 1 | 1.135 | CKB |
| 3, 5 to 11 | 2.015, 2.895 to 5.535 | CLK |

Column 2 (x = 1.43 to 1.72) is the source shared by the two stages. A W 0.52 column holds one licon and a W 0.80 column two.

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

The gate licons are 0.19 um over the nfet diffusion (licon.14) and 0.40 um under the pfet diffusion, where licon.9 asks for 0.235 um. Each stage has one poly comb whose bar runs between the rows. The first stage bar runs from x = 0.525 to 1.43 um and holds one pad over column 0, centred on the CK track at x = 0.69. The row driver bar runs from 1.72 to 6.14 um and holds five pads, over columns 4, 6, 8, 10 and 12. The two bars end 0.29 um apart beside column 2, so that column has no pad.

The nets run as follows:

- VSS and VDD. Every source column climbs or drops in li1 to a rail mcon.
- CLK. Every CLK column is one li1 line from y = 0.305 to 2.425 um, crossing the bar, and takes an mcon under the CLK line at y = 1.53.
- CKB. Column 1 is one li1 line like the CLK columns. It takes an mcon at y = 1.12 onto the CKB met1 line, which runs from x = 0.99 to 6.12 um over the CLK columns and takes an mcon on each of the five row driver pads.
- CK. The pin stack on met2 track 1 (x = 0.69) lands on the first stage pad.

| port | index | layer | place | direction, use |
|---|---|---|---|---|
| CK | 1 | met2 | pad on track 1, x = 0.55 to 0.83, y = 0.835 to 1.205 | input, signal |
| CLK | 2 | met1 | the frame's CLK line | output, clock |
| VDD | 3 | met1 | top rail | inout, power |
| VSS | 4 | met1 | bottom rail | inout, ground |

The slice is 6.44 x 2.72 = 17.52 um². In the GDS that Magic writes, nsdm and psdm run from x = 0.425 to 6.245 um, nsdm from y = 0.20 and psdm to 2.53, so the implants stay at least 0.19 um inside every edge. Poly ends 0.30 um from the right edge, 0.195 um from the bottom edge and 0.185 um from the top edge, as in dp_and2, and li1 keeps 0.38 um from the right edge.

We checked it with `make cells SLICES="dp_tapend dp_clkdrv" ARRAYS="dp_clkdrv_tapped"` and `signoff run signoff/slices.toml --only drc,lvs,pex,lef,original,logic`. dp_clkdrv_tapped passes drc (the kit's KLayout deck with FEOL and BEOL on, and Magic's full rules), lvs (4 devices and 4 ports match, 24 fingers extracted), pex (7.106 fF of wiring), original and logic at tt and ss (24 steps agree). Its area figure is 20.019 um². The lef check and the port order of lvs read lef/dp_clkdrv_tapped.lef, which `make lef` writes. They pass once that file is in place. Bola reports no finding on the slice from its GDS or from its .mag.

Rows mirrored about VDD and about VSS were checked in a trial outside the project, which is not kept. Two rows of dp_clkdrv, dp_tapend, dp_and2, dp_and2 and dp_tapend, each row placed from the slices' own GDS, were stacked with either rail shared, and also with one row shifted so that the driver faced dp_and2 and dp_tapend across the rail. All four pass the drc check of signoff.

The drawn slice differs from the paper plan in these ways:

- The chains are painted directly, in Magic's diffusion, poly, contact and li1 types, rather than built from one-finger generator cells. Each row is then one diffusion with shared columns, and draw::mos only places an nfet with its own gate pad, which the chain has no room for. The implants come from Magic's GDS output.
- The chain is not centred. It starts 0.55 um from the left edge and ends 0.32 um from the right edge. The CKB line ends 0.06 um past its mcon on column 1 and must keep 0.14 um of met1 from the CK pin's met1 pad (x = 0.53 to 0.85), which puts column 1 no further left than x = 1.135. Of the 0.24 um of spare width, 0.235 um is on the left and 0.005 um on the right, and the slice stays 14 tracks wide.
- The nfet source contacts are cut short at y = 0.685, so that their li1 stops 0.17 um under the CK pad, which reaches down to the pin's mcon.
- The first stage has one drain column (column 1), shared by its two fingers, and so takes one mcon onto CKB.

The slew bench (clkdrv_slew) is still to come in issue 4, and the two-row driver of DR12 is held back in case it asks for a larger row driver.

### dp_tie

HI and LO are held by a cross-coupled pair. Leakage of the two off devices settles it at power-up with HI high and LO low, and both devices then hold their outputs.

| device | type | W | L | gate | drain / source |
|---|---|---|---|---|---|
| MPH | pfet_01v8 | 0.42 | 0.15 | LO | HI / VDD |
| MNL | nfet_01v8 | 0.42 | 0.15 | HI | LO / VSS |

Each row holds one 0.73 um device. Their pads are in the two pad rows and carry different nets, so MPH's gate stands 0.64 um right of MNL's (0.37 um of npc and 0.27 um between them). The two devices then span 0.73 + 0.64 = 1.37 um, and with 0.315 um at each side the slice needs 2.00 um. It is five met2 tracks (2.30 um) wide, with MNL's diffusion from 0.465 um and MPH's from 1.105 um. LO climbs in li1 from MNL's drain to MPH's pad beside MNL's pad, and HI comes down from MPH's drain to MNL's pad on the left. HI and LO sit on met2 tracks 1 and 3. The slice carries the CLK line through. It is a paper plan for release 3.

### dp_tapend and dp_spacer

Neither has devices. dp_tapend is drawn. It is 0.92 um wide and holds a p-tap and an n-tap, 0.25 x 0.41 um, centred on x = 0.46 at y = 0.52 and 2.20, each tied to its rail, with their implants 0.19 um inside every edge. dp_spacer is 0.46 um wide (one met2 track) and holds the rails, the n-well and the CLK line. Wider gaps are filled with several. It is drawn in release 3.

## Fit

| slice | width (um) | nfet row (um) | pfet row (um) | available (um) | fits |
|---|---|---|---|---|---|
| dp_and2 | 7.82 | 4.835 (drawn span) | 4.765 (drawn span) | 7.19 | yes, drawn |
| dp_or4 | 7.82 | 4.69 (drawn span) | 6.615 (drawn span) | 7.19 | yes, drawn |
| dp_mux2 | 7.82 | 6.34 (drawn span) | 3.58 (drawn span) | 7.19 | yes, drawn |
| dp_clkdrv | 6.44 | 5.57 (drawn span 0.55 to 6.12) | 5.57 (drawn span 0.55 to 6.12) | 5.81 | yes, drawn |
| dp_tapend | 0.92 | none | none | none | yes, drawn |
| dp_or8 | 7.82 | 5.09 | 3.58 | 7.19 (pad row 0.025 spare) | yes |
| dp_ao22 | 7.82 | 4.17 | 3.58 | 7.19 | yes |
| dp_xor2 | 7.82 (5.44 tall) | 4.17 each half | 3.58 each half | 7.19 | yes |
| dp_tie | 2.30 | 0.73 | 0.73 (0.64 right of the nfet) | 1.67 | yes |
| dp_spacer | 0.46 | none | none | none | yes |

At H = 2.72 um, with a keeper of L 1.00 um, every slice of the three releases fits its footprint. The widths are no longer the limit. What limits the plans is the pad row, where nfet and pfet pads must stand apart in x, and the one met1 bar of the nfet row. dp_or8 is the tightest, with 0.025 um to spare in the pad row. These numbers cover device footprints, pads and the main wiring. Whether every slice also wires up in li1 and met1 as planned is settled by DRC and LVS of the drawn slice.

## Status

The five slices of release 1 are drawn in this frame: dp_and2, dp_or4, dp_mux2, dp_clkdrv and dp_tapend. Their sign-off cells and arrays are listed in signoff/slices.toml and signoff/blocks.toml, and what they pass is recorded in signoff/pending by what is still open. dp_or8, dp_ao22, dp_xor2, dp_tie and dp_spacer are paper plans for release 3.
