# Bola checks

Bola reads a cell's layout in Magic and its LEF in its own Tcl reader, and reports every disagreement between the two. The checks follow the three steps of an abstract flow (pins, extract, abstract). None of them is written yet. Each stands in signoff/pending under its `bola:` key until it passes on every slice and its fault is caught.

| check | release | what must hold | fault that proves it |
|---|---|---|---|
| pins | 1 | Every PORT shape lies on drawn metal of its layer that belongs to a net labelled with the pin's name. On the label's layer, the shape's width across the wire equals the drawn width of the labelled wire at the label. No PORT area lies outside the pin's port-label rectangles on the same layer. Every labelled port has a PIN and every PIN a labelled port. | a label moved off its metal |
| boundary | 1 | SIZE equals the drawn boundary, and ORIGIN puts its lower-left corner at (0, 0). | own case: SIZE one grid step wide |
| class | 1 | CLASS BLOCK carries no SITE. CLASS CORE carries a SITE that the technology LEF defines. | a SITE added |
| grid | 1 | Every coordinate of SIZE, ORIGIN, PORT and OBS is a whole multiple of MANUFACTURINGGRID. | a pin shifted half a grid step |
| area | 1 | Every connected piece of a pin on a routing layer has at least that layer's AREA. | a pin below minimum area |
| obs | 2 | Routing metal that is not under a PIN of its own net lies under OBS of the same layer. | an OBS deleted over met1 |
| access | 2 | Every pin has an on-track point from the layer above where the kit's via lands inside the pin and clear of OBS and other nets. | a pin fully covered |
| mustjoin | 2 | Metal pieces that only same-named labels join are separate PINs, all but one declaring MUSTJOIN to the first. | a split label without MUSTJOIN |
| antenna | 2 | ANTENNAGATEAREA and ANTENNADIFFAREA agree within 1% with the gate and diffusion areas on the pin's net in the extracted netlist. | ANTENNAGATEAREA halved |
| abutment | 2 | In a row, neighbours meet with rails and n-well edges at the template's positions and widths, in every flip that the row uses. | own case: a rail 0.05 um low |
| wells | 2 | Every n-well region of a row or macro holds an n-tap on VDD and every p-region a p-tap on VSS, and every diffusion lies within 15 um of such a tap in its own well or substrate. | one tap removed from a row of several |

## Rules added by the second reading of the plan

- The pins check compares each PORT shape with the pin's port-label rectangles on the same layer, not only with the net's metal. A LEF from plain `lef write`, whose pin A of dp_and2 holds the met2 pad with all the met1 and li1 below it, is reported, and so is a pad stretched along its own wire. The pins check has both as cases.
- The mustjoin check finds split nets from connectivity through routing metal and cuts only (li1, mcon, met1 to met5 and their vias). Diffusion, wells and the substrate join nothing. Magic's extraction puts every p-tap on the one substrate node, so dp_rows_vdd with its VSS strap left out passes LVS (run recorded in doc/design_review.rst, R2-2) and must still be reported here. The check has that array as a case.
- The wells check measures the distance from every diffusion to the nearest tap of its own well or substrate, tied to the right supply, against the 15 um of the kit's LU.2 and LU.3 rules. A merged n-well that still holds other taps does not make up for a missing one. The tap-removed fault removes a single tap from a row of several.
