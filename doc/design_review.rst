Design review
=============

Each finding below is a failing case worked through the plan, with its severity, its fix and the test or run that covers it. DR1 to DR9 came before any design work, R2-1 to R2-3 from a second reading of the plan, and B1 from building the first slices. Where the covering part is not built yet, the last column names the part that brings it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - DR1
     - Magic and the kit print antenna areas with six decimals (``0.063000``), so a LEF reader that refuses more than four decimals stops on every slice LEF.
     - high
     - Bola reads lengths exactly in 0.1 nm units and areas in 1e-6 um² units.
     - Not built yet. Bola's reader and its tcltest cases come with issue 3 (``bola:pins`` and the other check rows in signoff/pending).
   * - DR2
     - Plain ``lef write`` makes a pin of the whole net (met2 pad, via, met1, li1), so the pin-width rule reports every correct slice.
     - high
     - Every port label is a rectangle over exactly its pin shape, and LEFs are written with ``lef write -pinonly``, so the rest of each net becomes OBS.
     - Built. The lef check of ``signoff run`` passes on dp_tapend, dp_and2_tapped, dp_and2_x3, dp_rows_vdd and dp_rows_vss (every pin on its own net, no metal outside PIN or OBS). Bola's own case (a default-mode LEF is flagged) comes with issue 3.
   * - DR3
     - ``lef write -pinonly`` might sum antenna area over the labelled metal only and drop ANTENNAGATEAREA.
     - medium
     - Measured on dp_and2. No change to the write options is needed.
     - Run: ``make`` on this commit, lef/dp_and2.lef. A and B each carry ANTENNAGATEAREA 0.063000, which equals one gate of W 0.42 x L 0.15 = 0.063 um². CLK carries 0.126000, the foot nfet and the precharge pfet (2 x 0.063). Y carries 0.420000, the keeper gate of W 0.42 x L 1.00.
   * - DR4
     - A via2 does not fit a 0.14 um met2 pin, and a via1 landing (0.32 x 0.26) does not fit a 0.24 um rail, so the access check reports every slice.
     - high
     - Signal pins are met2 pads of 0.28 x 0.37 um centred on a met2 and a met3 track. Rails are 0.26 um inside each edge.
     - Built into the template and dp_and2. The access check and its tcltest cases come with release 2.
   * - DR5
     - Seen only between two taps, no two slices ever touch, so poly near both side edges passes every signed-off cell and fails where two slices meet.
     - high
     - signoff/blocks.toml judges three bits between taps for every slice, a row of every ordered pair, and two rows flipped about VDD and about VSS.
     - Run: ``signoff run signoff/blocks.toml`` on this commit. DRC and LVS pass on dp_and2_x3, dp_rows_vdd and dp_rows_vss. dp_pairs comes with issue 4, with the other release 1 slices.
   * - DR6
     - The leakage bench held every input low, which in dp_and2 leaves two off devices in series and in dp_mux2 is not a legal state.
     - medium
     - The bench runs every legal state in which one off device alone blocks the pull-down and reports the least level.
     - Not built yet. The leakage benches and the test of the least-pick come with issue 5.
   * - DR7
     - Rows flipped about a shared rail leave the other supply in separate pieces. Magic never writes MUSTJOIN, so the mustjoin check reports the block, and LVS sees two supply nets.
     - high
     - met2 straps in the first dp_tapend column join every VDD rail and every VSS rail, and a strap in the last column joins the CLK lines.
     - Run: ``signoff run signoff/blocks.toml`` on this commit, LVS of dp_rows_vdd and dp_rows_vss. Note that LVS alone proves the VDD strap but not the VSS strap (see R2-2). The mustjoin check and the split-label fault come with release 2.
   * - DR8
     - At 7.82 x 4.08 um with a separate generator cell for every device, dp_or8 and dp_xor2 do not fit.
     - high
     - H = 4.08 um and the keeper length 1.00 um are fixed from device plans of all ten slices, with diffusion shared between devices on a common node.
     - doc/template.md holds the device plan. DRC of dp_or8 and dp_xor2 comes with release 3.
   * - DR9
     - dp_tapend had no CLK line, so the first tapend after the driver cut every bit off the clock.
     - high
     - CLK is a 0.28 um met1 line through dp_tapend and every slice, and a port of each.
     - Run: ``signoff run signoff/blocks.toml`` on this commit, LVS of dp_and2_x3 with one CLK net through both tapends. The slew bench comes with issues 4 and 5.
   * - R2-1
     - The pins check passes a pin grown past its label. With plain ``lef write`` pin A of dp_and2 becomes its met2 pad and all the met1 and li1 below, and a pad stretched along its own wire keeps its width. Every shape lies on metal of its own net, so nothing is reported.
     - high
     - The pins check also reports any PORT area that lies outside the pin's port-label rectangles on the same layer (doc/bola.md).
     - Not built yet. Cases for a plain ``lef write`` LEF and a stretched pad come with issue 3 (``bola:case:grown_pin``).
   * - R2-2
     - A VSS rail joined to the other only through taps and the substrate passes the split-net check, because Magic's extraction puts every p-tap on the one substrate node.
     - high
     - Split nets are found from connectivity through routing metal and cuts only, leaving out diffusion, wells and substrate (doc/bola.md).
     - The case holds. Run: ``signoff run signoff/blocks.toml --only lvs`` on a copy with the VSS strap left out of dp_rows_vdd passes LVS (42 devices and 21 ports match). The same run with the VDD strap left out fails on dp_rows_vss, whose n-wells are apart. Bola's case comes with release 2 (``bola:case:substrate_join``).
   * - R2-3
     - The wells check stays clean when one tap of several is removed from a row, because the merged n-well and the substrate still hold other taps, although devices are then up to about 23 um from a tap.
     - medium
     - The wells check also requires every diffusion to lie within 15 um of a tap of its own well or substrate on the right supply, and the tap-removed fault removes a single tap from a row of several (doc/bola.md).
     - Not built yet. Comes with release 2 (``bola:case:tap_distance``, ``bola:fault:tap_removed``).
   * - B1
     - Rows flipped about a shared rail put every rail mcon face to face with its mirror image. With the mcon 0.045 um from the edge, dp_rows_vdd had mcon spacing (0.19 um) and li1 spacing errors across the shared rail in Magic's full rules.
     - high
     - Rail mcons sit 0.18 um from the edge, so each is 0.095 um clear of it, and the met1 rail is widened locally to 0.295 um around each one to enclose it. The rail stays 0.26 um wide elsewhere.
     - Run: ``signoff run signoff/blocks.toml`` on this commit, DRC of dp_rows_vdd and dp_rows_vss.
