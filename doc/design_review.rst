Design review
=============

Each finding below is a failing case worked through the plan, with its severity, its fix and the test or run that covers it. DR1 to DR9 came before any design work, R2-1 to R2-3 from a second reading of the plan, B1 from building the first slices, B2 and B3 from building Bola's first checks, DR10 to DR13 from the review of the frame change to H = 2.72 um, DR14 and DR16 to DR18 from the review of the pitch change to 4.08 um, DR15 and B4 to B6 from rebuilding Bola's layout reader for blocks, and B7 to B14 from inputs built one at a time against release 1 and from real LEFs of the kit. Each case of B7 to B14 is in tests/repairs.test, with its inputs in tests/cases/bola/. Run on 2f0b799 (tests/repairs.test and its inputs copied into a worktree of that commit, with this commit's built cells), every case failed and the five controls (``repairs-rectilinear``, ``repairs-foreign-origin``, ``repairs-clk-away``, ``repairs-repeated-pin-control``, ``repairs-present-subcell``) passed. Where the covering part is not built yet, the last column names the part that brings it.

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
     - Built in bola/lef.tcl. Tests in tests/lef.test: ``0.063000`` and ``0.437250`` parse to 63000 and 437250, a seven-decimal area and a five-decimal length fail, and the kit's library LEF (all 437 cells, or4_1 among them), its technology LEF and lef/dp_and2.lef parse whole.
   * - DR2
     - Plain ``lef write`` makes a pin of the whole net (met2 pad, via, met1, li1), so the pin-width rule reports every correct slice.
     - high
     - Every port label is a rectangle over exactly its pin shape, and LEFs are written with ``lef write -pinonly``, so the rest of each net becomes OBS.
     - Built. The lef check of ``signoff run`` passes on dp_tapend, dp_and2_tapped, dp_and2_x3, dp_rows_vdd and dp_rows_vss (every pin on its own net, no metal outside PIN or OBS). Test ``bola-dr2-default``: a default-mode ``lef write`` of dp_and2 is reported by Bola's pins check, and ``bola-dr2-pinonly``: the ``-pinonly`` one is clean. ``make`` runs Bola on every slice and array, with no finding.
   * - DR3
     - ``lef write -pinonly`` might sum antenna area over the labelled metal only and drop ANTENNAGATEAREA.
     - medium
     - Measured on dp_and2. No change to the write options is needed.
     - Run: ``make`` on this commit, lef/dp_and2.lef. A and B each carry ANTENNAGATEAREA 0.063000, which equals one gate of W 0.42 x L 0.15 = 0.063 um². CLK carries 0.126000, the foot nfet and the precharge pfet (2 x 0.063). Y carries 0.420000, the keeper gate of W 0.42 x L 1.00. The slices drawn later give the same hand values: D0 and D1 of dp_mux2 carry 0.063000 and S and SN 0.096000 (W 0.64 x L 0.15), A to D of dp_or4 carry 0.063000, and CK of dp_clkdrv carries 0.396000 (two fingers of W 0.52 and two of W 0.80, all L 0.15).
   * - DR4
     - A via2 does not fit a 0.14 um met2 pin, and a via1 landing (0.32 x 0.26) does not fit a 0.24 um rail, so the access check reports every slice.
     - high
     - Signal pins are met2 pads of 0.28 x 0.37 um centred on a met2 and a met3 track. Rails are 0.26 um inside each edge.
     - Built into the template and dp_and2. The access check and its tcltest cases come with release 2.
   * - DR5
     - Seen only between two taps, no two slices ever touch, so poly near both side edges passes every signed-off cell and fails where two slices meet.
     - high
     - signoff/blocks.toml judges three bits between taps for every slice, a row of every ordered pair, and two rows flipped about VDD and about VSS.
     - Run: ``signoff run signoff/blocks.toml`` in ``make test`` on this commit. DRC, LVS and the lef check pass on dp_and2_x3, dp_or4_x3, dp_mux2_x3, dp_pairs (eleven bits in two tap groups, the first a full group of six, in which every ordered pair of dp_and2, dp_or4 and dp_mux2 stands side by side) and dp_rows_vdd and dp_rows_vss, which now hold all three one-bit slices. dp_clkdrv is judged beside a dp_tapend only, and its place in mirrored rows is a row of signoff/pending.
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
     - H and the keeper length 1.00 um are fixed from device plans of all ten slices, with diffusion shared between devices on a common node. H was first 4.08 um and is now 2.72 um (DR10).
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
     - Built in bola/checks.tcl. Tests ``bola-dr2-default`` (plain ``lef write`` of dp_and2, met1 and li1 of pin A reported), ``checks-pins-grown`` and ``checks-pins-stretched``.
   * - R2-2
     - A VSS rail joined to the other only through taps and the substrate passes the split-net check, because Magic's extraction puts every p-tap on the one substrate node.
     - high
     - Split nets are found from connectivity through routing metal and cuts only, leaving out diffusion, wells and substrate (doc/bola.md).
     - The case holds. Run: ``signoff run signoff/blocks.toml --only lvs`` on a copy of this commit whose assembly leaves the VSS strap out passes LVS of dp_rows_vdd and dp_rows_vss (42 devices and 21 ports match). The same run with the VDD strap left out fails on dp_rows_vss, whose n-wells are apart. Bola's case comes with release 2 (``bola:case:substrate_join``).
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
   * - B2
     - Magic's GDS input turns a pin shape (purpose 16) into metal of its layer. A label moved off its metal still has its own pin shape under it in the GDS that Magic writes, so Bola reading that GDS finds the label on metal and reports nothing.
     - medium
     - For a GDS layout, Bola reads the drawn shapes (purpose 20) again with a GDS reader of its own (bola/gds.tcl), flattened through every reference, and keeps only the drawn part of each net's metal.
     - Tests ``bola-gds-pin-only`` and ``bola-mag-pin-only`` (the moved label is reported from either format), and the tests of tests/gds.test, which compare the flattened shapes of dp_and2_x3 and dp_rows_vdd with KLayout's. The label_off_metal fault reads dp_and2's GDS.
   * - B3
     - Measured through the label's centre alone, the VDD rail of dp_tapend is 0.295 um wide, because the met1 landing of the tap's mcon hangs under the rail there. The pins check reported a correct 0.26 um pin.
     - medium
     - The width across the wire is that of the widest rectangle of drawn metal that runs the whole length of the label and holds its centre line. A landing under part of the label does not widen the wire.
     - Tests ``checks-pins-landing`` (no finding) and ``checks-pins-widened`` (a wire wider over the whole label is reported). Run: ``make`` on this commit, Bola on dp_tapend with no finding.
   * - DR10
     - At H = 4.08 um dp_and2 is 31.9 um², 4.25 times a21o_1, with its nfet line 4.8 of 7.22 um long and 0.87 um between the two rows of gate pads holding only the CLK line. P cannot shrink, so every later slice would carry the waste.
     - high
     - H = 2.72 um. The CLK line passes over the pfet gate pads, the MPP gate contact sits inside it, and the MPI gate runs down in poly into the MNI pad (doc/template.md).
     - Run: ``signoff run signoff/slices.toml`` on this commit, where dp_and2_tapped passes drc and lvs and the goal and2_area_vs_a21o_1 reads 2.83 (doc/area.md). ``signoff run signoff/blocks.toml``, DRC and LVS of dp_and2_x3, dp_rows_vdd and dp_rows_vss.
   * - DR11
     - Two dp_tapend placed from their own GDS and mirrored about a shared rail put their tap implants 0.36 um apart, under the 0.38 um of nsdm.1 and psdm.1. Flattened arrays pass, and so do hierarchical ones written by Magic, because its GDS writer fills the gap in the parent cell.
     - high
     - nsdm, psdm and hvtp stay 0.19 um inside every edge of every slice: diffusion 0.315 um from each side edge, pfet diffusion no higher than 2.405 um, tap centres 0.52 um from the top and bottom edges. dp_tapend is 1.02 um wide with a 0.25 x 0.41 um tap. The arrays are assembled by slices/assemble.py from the slices' own GDS files as instances, with straps and labels in the array's top cell.
     - Run: ``signoff run signoff/blocks.toml`` on this commit, DRC of dp_and2_x3, dp_rows_vdd and dp_rows_vss, each holding the slices as instances. dp_rows_vdd and dp_rows_vss are the rows mirrored about both rails. Test: the assembled array's top cell holds instances and no slice shapes.
   * - DR12
     - dp_clkdrv re-fingered as a generator cell of nf 10 does not fit 2.72 um. The generator contacts every finger top and bottom, its pad poly reaches 0.485 um past the diffusion and its n-well 0.50 um, and the nfet stage crosses the n-well limit.
     - high
     - Chains of one-finger devices with the generator's contacts off and pads drawn by the slice, nfet and pfet fingers on the same x with joined poly, or a driver two rows tall (doc/template.md).
     - Built as chains of one-finger devices, 6.46 um wide (doc/template.md). Run: ``signoff run signoff/slices.toml`` in ``make test`` on this commit, where dp_clkdrv_tapped passes drc, lvs (24 fingers merged into the schematic's four devices), pex, lef, original and logic at tt and ss. The spec row clkdrv_slew waits for the slew bench of issue 5.
   * - DR13
     - A two-row dp_xor2 in one-row arrays: the n-well band cuts the upper half's p-region off from every p-tap, leaving 3.74 to 4.08 um of the middle bit out of reach of LU.2, and no array puts a flipped one-row slice beside the upper half.
     - medium
     - dp_xor2 starts on an unflipped row. Its arrays are two rows tall with dp_tapend and a dp_tapend flipped about VDD in every tap column, and dp_pairs places flipped one-row slices beside its upper half (doc/template.md).
     - Not built yet. DRC (LU.2) of dp_xor2_x3 and dp_pairs comes with release 3, and Bola's wells check with release 2.
   * - DR15
     - Magic reads a GDS pin shape as metal (the kit's technology: ``layer m1 MET1,MET1TXT,MET1PIN``). A connectivity pass over Magic's types after a GDS read makes a label moved off its wire an island of metal exactly its PIN's size, and the pins and obs checks pass it.
     - high
     - The connectivity pass takes a GDS's shapes from Bola's own reader, drawn purposes only, and never from Magic's types. Since B12 Magic does not read a GDS at all.
     - Tests ``bola-gds-met1-pin-only`` (a 68/16 box off its 68/20 wire is reported) and ``bola-gds-pin-only`` (the same on met2). The label_off_metal fault reads dp_and2's GDS in ``signoff run signoff/slices.toml`` in ``make test`` on this commit.
   * - DR14
     - P = 7.82 um is the least common multiple of 0.34 um and the technology LEF's 0.46 um met2 pitch. dp_and2 fills about 5 um of it and dp_mux2 about 6 um, so every one-bit slice is 21.3 um², 1.89 to 3.4 times the kit's static cells.
     - high
     - P = 4.08 um on the datapath's own met2 tracks, 0.34 um apart from x = 0.17, with pins on alternate tracks and dp_tapend 1.02 um wide. The one-bit slices are redrawn as one nfet chain each, with MPI and MPP sharing a diffusion (doc/template.md). template::check stops the build on a pitch or slice width that is no whole number of met2 tracks.
     - Run: ``signoff run signoff/slices.toml`` and ``signoff run signoff/blocks.toml`` in ``make test`` on this commit, DRC and LVS of every tapped slice and array, and the goals mux2_area_vs_mux2_1, or4_area_vs_or4_1 and and2_area_vs_a21o_1 (doc/area.md). Tests ``template-pitch-over``, ``template-pitch-under``, ``template-tapend-off``, ``template-clkdrv-off`` and ``build-pitch-off-tracks``.
   * - DR16
     - dp_or8, two bits wide, fell out of every list keyed on one-bit slices (its tapped cell, its x3 array, dp_pairs, Liberty), so the only unfooted slice would get no DRC beside neighbours, no margin bench and no Liberty. A pin on its last track would come 0.04 um from the next dp_tapend's strap, and no array would show it.
     - high
     - The sign-off lists name every logic slice, dp_or8 included, and the first and last met2 track of every slice stay empty.
     - signoff/slices.toml lists dp_or8_tapped and signoff/blocks.toml dp_or8_x3, both open in signoff/pending until dp_or8 is drawn in release 3. dp_pairs holds the release 1 slices only, and the row bola:pairs_release3 of signoff/pending stands until the release 3 slices join it. No drawn slice has a pin on its first or last track (doc/template.md).
   * - DR17
     - The release 2 macro: a dp_mux2 row and a dp_or4 row, both eight bits wide, are 177.6 um² with no driver or tap, 1.27 times the kit's 140.1 um² core.
     - medium
     - The zero detect shares the mux row, with each dp_or4 between the four bits it reduces and a static NOR2 after them. The release 2 issue states the composition and its area sum from the drawn widths before drawing.
     - Not built yet. The area of dp_muxzd8 beside the kit's figure comes with the release 2 macro.
   * - DR18
     - dp_clkdrv was planned at about 4.7 um for ten fingers. Contacted fingers need 4.55 um of diffusion, so with the side clearances the driver is at least 5.44 um.
     - low
     - The driver is drawn at a whole number of 0.34 um tracks, 19 tracks (6.46 um). The chain needs 5.57 um, and with the CK pin on track 1 the slice needs 6.255 um.
     - Width of lef/dp_clkdrv.lef (6.46 um), built in ``make`` on this commit. Tests ``build-clkdrv-past-edge`` and ``build-clkdrv-left-edge``.
   * - B4
     - Nets found with Magic's ``select net`` count GDS pin shapes as metal before they are trimmed to drawn shapes. A pin shape stretched over a 0.16 um gap from pin A to a drawn met2 wire of Y joins the two, and a second RECT of PIN A on Y's wire passed the pins check.
     - high
     - One connectivity pass over drawn shapes only (bola/connect.tcl) gives the pieces of every net. Pin shapes join nothing.
     - Tests ``bola-bridge`` (the RECT is off A's metal) and ``bola-bridge-drawn`` (the same label over drawn met2 that joins A to the wire is clean). tests/connect.test covers the joining rules.
   * - B5
     - On sky130_sram_1kbyte_1rw1r_8x1024_8 from GDS the reader stopped on Magic's first ``tri`` line with exit 2, and with those lines skipped it was still running after 20 minutes at 4.4 GB, on the vccd1 net.
     - high
     - No flattening in Magic for a GDS. Shapes that are not rectangles are kept out of the pieces and reported once each, with their count of placements. Checks ask for a net's metal near a region through 1 um bins.
     - Run: ``make kit`` on d0927d7, where the four SRAM macros are judged in 110 to 273 s each (doc/kit_findings.md), and ``make bench`` for time and memory against Magic (doc/speed.md). Tests ``gds-unjudged-counted`` and ``checks-pins-unjudged``.
   * - B6
     - A .mag that another Magic session holds open is locked, and Bola's ``load`` of it failed with exit 2.
     - medium
     - Bola's Magic session runs with file locking disabled, which reads the file and leaves the other session's lock alone.
     - Tests ``bola-locked`` (a second Magic process holds the file while Bola runs, and is still running after) and ``bola-locked-control``.
   * - B7
     - A label square where a met1 stub leaves dp_and2's CLK line (x 0.60 to 0.93) was measured 0.78 um across, the line and the stub together, so no LEF passes a label at a T-junction.
     - high
     - Of the metal that runs the whole length of the label, only what reaches along the wire as far as the metal inside the label's own extent across counts as the wire. A branch that ends at the label's ends is left out.
     - Tests ``repairs-clk-junction`` (clean), ``repairs-clk-junction-narrow`` (a PIN 0.005 um short is reported), ``repairs-clk-away`` (control), the ``checks-span-*`` cases of tests/checks.test (a label narrower than the stub, a small label on a pad, a pad flush with its wire, a landing, a hole) and ``checks-pins-label-in-foot`` with its narrow case (the kit's a2111o_1 D1, a label in the foot of an L under its bar, where the metal must be read along the wire past the label as the PIN is).
   * - B8
     - ``FOREIGN dp_or4 0.460 0.000 FS`` and ``FOREIGN dp_and2 0 2.72 FS`` in dp_and2's LEF gave no finding, though stream-out places the named structure at that point and orientation.
     - medium
     - The boundary check requires every FOREIGN to name the layout's cell and to place it at (0, 0) in N, where the checks compare it with the pins. A FOREIGN without a name or with an orientation that LEF does not define is an input error.
     - Tests ``repairs-foreign-other``, ``repairs-foreign-flipped``, ``repairs-foreign-origin`` (control), ``repairs-foreign-no-name``, ``repairs-foreign-bad-orient``, ``lef-foreign-one-coordinate`` and ``lef-foreign-twice``.
   * - B9
     - A VIA in a PORT, and a cut layer's RECT in a PORT as the SkyWater PDK's LEFs give their supply pins, were judged against net metal, and nets hold no cuts, so every cut was off-net.
     - high
     - A cut shape of a PORT must lie on drawn cuts of its layer that meet the net's metal below them, and is not compared with labels. The metal landings of a VIA are judged as RECTs of their layers.
     - Tests ``repairs-via-in-port`` (only the via's met1 landing, which no met1 label covers, is reported), ``repairs-cut-in-port`` (clean from GDS and from .mag) and ``repairs-cut-off-net``.
   * - B10
     - A port label without area (``flabel metal2 690 204 690 204``) was reported as the whole PIN reaching past the labels.
     - medium
     - A label without area is a finding of its own, because Magic's ``lef write -pinonly`` writes a 0.01 um square PIN from it. The PIN is still judged at the label's point, and a PIN rectangle holding the point is not compared with the labels.
     - Tests ``repairs-point-label`` and ``repairs-point-label-off`` (a PIN off its metal is still reported).
   * - B11
     - The kit's probe_p_8 labels X on via4 and on every contact of its stack, and each was reported as on no LEF layer.
     - medium
     - A label on a contact type is judged on every routing layer that the technology file's contact section gives it.
     - Test ``repairs-contact-label``: no label of probe_p_8 is on no LEF layer, the via4 labels pass on met4, and the via1 and via2 labels are reported on met2, where the PIN has no shape.
   * - B12
     - A GDS port given as a text on the label purpose over drawn metal, with no pin shape (the kit's dfbbp_1 RESET_B), was no port, because Magic makes a port only of a text on a pin shape.
     - high
     - Bola reads a GDS's texts itself. A text on the label or pin purpose of li1 or met1 to met5 is a port, with the pin shape under it as its rectangle or a point without one. A well text is a port only on a well pin shape.
     - Tests ``repairs-text-no-pin-shape``, ``repairs-text-kit`` and the ``gds-port-text-*`` cases of tests/gds.test.
   * - B13
     - Legal LEF stopped the whole file: a triangle, FIXEDMASK, DENSITY and EEQ, PATH in OBS, RECT ITERATE, lengths with six decimals, and one MACRO repeating a PIN name (the kit's sky130_ef_io and sky130_fd_io LEFs do, and sky130_fd_pr.lef writes six decimals).
     - high
     - Every MACRO statement of LEF 5.8 is read. Zeros past the fourth decimal are exact, a slanted shape in a PIN is reported as not judged, and a repeated PIN is an input error of its MACRO only. Every LEF under the kit's libs.ref now reads.
     - Tests ``repairs-triangle``, ``repairs-rectilinear``, ``repairs-macro-statements``, ``repairs-unknown-statement``, ``repairs-path-iterate``, ``repairs-iterate-off``, ``repairs-repeated-pin``, ``repairs-repeated-pin-control``, ``repairs-six-decimals``, ``repairs-five-decimals``, and the statement cases of tests/lef.test.
   * - B14
     - Inputs that cannot be judged were not reported so: a .mag whose subcell file is missing gave findings and exit 0, a TMPDIR that is not a writable folder a Tcl traceback and exit 1, and an empty LEF, an empty or text file given as GDS and a cell name that Magic refuses the wrong cause.
     - high
     - Each is an input error of one line with its cause. Magic loads a .mag in Bola's own run folder, the cells of the last cell are deleted round by round, and a subcell flagged not-found is named. A GDS is read without Magic, so a structure named ``dp_and2[1]`` is judged.
     - Tests ``repairs-missing-subcell``, ``repairs-present-subcell`` (control), ``repairs-subcell-after-list``, ``repairs-tmpdir-file``, ``repairs-tmpdir-missing``, ``repairs-empty-lef``, ``repairs-empty-gds``, ``repairs-text-as-gds``, ``repairs-refused-name`` and ``repairs-bracket-flat``.
