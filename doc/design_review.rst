Design review
=============

This is the project's record of the findings from the design review of the
plan. Each row gives the failing case, its severity, the fix or the reason
there is none, and the test or run that covers it. Where the covering test
belongs to a later part, the row names the entry in signoff/pending that
holds it. Rule names are those of the SG13G2 Layout Rules, Rev. 0.4.

Review findings
---------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 32 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR-1
     - Every transistor is drawn as two legs of W/2, one per half, so
       NAND2_X1 holds two NMOS series stacks with separate inner nets. A
       schematic with one transistor per literal has a single stack, and
       netgen merges parallel devices only, so lvs fails on NAND2_X1,
       AOI21_X1 and OAI211_X1, and the AOI21 pin-swap fault can never turn a
       pass into a fail.
     - blocks release
     - cells/NAME.cdl is still written from the network, but once per half
       at the leg width, and each half's inner nets are named apart (for
       example n1_1 and n1_2).
     - signoff lvs of the four gates in CI
       (``signoff run signoff/ombra.toml``);
       tests/test_cell.py::test_nand2_cdl_has_two_stacks; the [[fault]]
       aoi21_a1_b_swapped (tests/faults/aoi21_a1_b_swapped.patch), which
       signoff's faults check reports as caught by lvs:AOI21_X1.
   * - DR-2
     - BIASTAP contains no transistor and signoff takes its ties as plain
       wires, so a tap whose P+ ties are moved from VPW to VSS still matches
       its schematic.
     - blocks release
     - BIASTAP's P+ ties reach the Metal3 VPW bars, and its wells carry no
       text (R-1). Since signoff's lvs does not judge a tap's
       ties inside the tap cell, the p-well-to-VSS fault can only be judged
       in the routed block.
     - ``ombra ties BIASTAP`` in CI, which extracts the tap's nets from
       Activ to TopMetal2 and fails unless each tie's net carries its own
       name alone (R-2), with its tests in tests/test_tap.py; the
       ``tap_pwell_to_vss`` [[fault]], which fails signoff's routed check on
       the block.
   * - DR-3
     - The placer's cost model took the VDD net of NAND2's PMOS row, which
       has two diffusion terminals, for an uncontacted abutment although it
       is drawn contacted, so a break there was charged the wrong penalty.
       Row width was summed per strip without the inner contacts, and the
       plan's remark relating L_T(2) to L_T(1) was wrong.
     - wrong result
     - Placer and reference enumeration share one contact rule: supplies,
       outputs, nets in both rows, nets with a gate or pin, and nets of more
       than two diffusion terminals are contacted; only an inner
       two-terminal net may abut uncontacted. Width is summed over each
       stretch between contacts (doc/placement.rst).
     - tests/test_placement.py::test_nand2_p_row_is_two_contacted_gates and
       ::test_aoi221_contacted_p_row_is_five_gates, the same hand figures for
       the reference in tests/test_reference.py, and the enumeration proof
       (``python3 -m ombra.place.proof``), with the ``lt1_for_lt2`` fault.
   * - DR-4
     - For '!(a&b | c)' in the order c, a, b, the output's segment ends at
       the x where the next net's segment begins, and the sweep counted one
       track where two are needed.
     - wrong result
     - Segments are closed intervals, and two segments whose ends are at most
       Metal1 width plus space (0.34 um) apart count as crossing one column.
     - tests/test_placement.py::test_or_of_and_in_order_c_a_b_needs_two_tracks
       (m = 2 from the intervals written out in the test) and
       ::test_segments_apart_by_the_reach_cross_one_column (gaps of 0.340 and
       0.345 um).
   * - DR-5
     - With the cell height fixed, mode A's product of width and m is not the
       cell area, and the closed sweep chose an AOI21 one site wider than the
       WH result.
     - wrong result
     - ``ombra cell`` places in WH by default and takes ``--mode A`` for a
       cell that may give up a site for free tracks.
     - ``ombra cell AOI21_X1`` in WH and A, with the netlist as written and
       with its other class; the sites and free tracks are in
       doc/placement.rst.
   * - DR-6
     - At its default settings the device generator puts the gate contacts
       (topc, botc) on the rails, over VSS for the NMOS and against VDD for
       the PMOS, so every input is shorted. The channel budget also left no
       room for gate contacts.
     - blocks release
     - The device generator is run with topc, botc, viasrc, viadrn and
       viagate off. klayout.db draws the gate contacts as one row on Metal1
       track k = 4 of the lower channel, each on its input's Metal2 pin
       column. A cell whose single-row nets need more channel tracks than
       remain beside the contact row is refused before anything is drawn.
     - signoff drc and lvs of the four gates;
       tests/test_cell.py::test_channel_overflow_is_refused.
   * - DR-7
     - The kit's generator always contacts source and drain, so abutted
       devices share a contact and no generated device shows L_T(2).
       OAI211_X1 came out a site wider than planned.
     - costs area
     - klayout.db draws each uncontacted abutment: the shared contact and
       its Metal1 are removed and the gates are closed to the GatPoly space.
       ``ombra measure``, run on GDS written by the generator's own row
       code, gives L_T(1) = 0.510, L_T(2) = 0.820, L_T(3) = 1.130 and
       L_DS = 0.510 um, equal to the rule arithmetic. OAI211_X1 is drawn in
       5 sites; it needs the second level of poly bends in the channel to
       get there.
     - tests/test_measure.py; tests/test_cell.py::
       test_oai211_fits_five_sites_with_two_jog_levels.
   * - DR-8
     - INV_X4 at the kit's widths needs more leg width per half than the
       cell holds, and '!(a|a|a|a)' yields a series PMOS stack. BUF_X2 has
       no inversion and the tie cells have no input, so the expression
       grammar rejects them.
     - blocks the second wave
     - Planned and not built: finger counts per literal within the X1 leg
       widths, placed as one unit; multi-stage cells given as lists of
       expressions; ties, fill and tap taken from fixed sources.
     - signoff drc and lvs of the second-wave cells, held by pending rows
       release1:cell:INV_X4, release1:cell:BUF_X2, release1:cell:TIEHI,
       release1:cell:TIELO and the other release1:cell rows of the second
       wave.
   * - DR-9
     - The output joined its NMOS and PMOS contacts across every channel
       track, so no logic cell had a free track. Tracks k = 1, 7 and 8 lie
       over contact Metal1, and the lowest channel track sat closer to it
       than M1.b allows.
     - wrong result
     - NMOS Activ starts at 0.28 um. The channel tracks are k = 2 to 6 in
       the lower half and 12 to 16 in the upper. In the lower channel,
       NMOS-side nets take the bottom two tracks and PMOS-side nets the top
       two, starting from the top; the output is joined on Metal2. A track
       counts as free on the drawn layout when a minimum-width Metal1 wire
       along it across the whole cell would keep the M1.b space to every
       shape. INV_X1 has nine free tracks, every channel track except the
       contact row of DR-6.
     - tests/test_cell.py::test_inv_free_tracks_hand_count.
   * - DR-10
     - OpenROAD-flow-scripts inserts kit cells as port buffers, in design
       repair and for tie fan-out. A kit cell beside an ombra cell breaks
       NBL.e and shorts VNW to VDD. The platform's Metal2 tracks also miss
       most of the cells' pins.
     - blocks release
     - ``make block`` turns port buffering and tie fan-out repair off, reads
       no kit cell at all, supplies its own tracks, fill, power grid and
       taps, and fails on any master outside the library.
     - The block's master check (``python3 -m ombra.block.flow masters``, with
       tests/test_block.py), signoff routed, and the pin-access study in
       doc/pin_access.rst.
   * - DR-11
     - Reported: Magic draws p-well only around diffusion, so a fill cell
       would split the band and leave a cell's NMOS bodies without a tie.
       The Magic extraction recorded in the plan did not bear this out: one
       nBuLay region gave a single body node.
     - none as reported
     - No 40/25 polygons are drawn, only VPW text. The fill cells carry
       nBuLay, and ``ombra wells`` checks that every NMOS body reaches a tap.
     - signoff routed; ``ombra wells`` on the block in CI, with
       tests/test_wells.py; the ``cell_without_nbulay`` [[fault]].
   * - DR-12
     - OpenROAD's tapcell starts odd rows a full tap pitch in, which leaves a
       PMOS at the start of such a row too far from its NWell tie and breaks
       LU.a in the block.
     - blocks release
     - block/tapcell.tcl places the tap columns by the rule of
       ombra/block/taps.py: the first at each row start, the last within 19 um of
       the row end, and none more than 72 sites apart.
     - tests/test_taps.py (rows just past each limit); signoff routed drc.
   * - DR-13
     - Reordering as first written gave about 92 million netlists for
       SP_4_4 and about 104 million layouts in the five-input proof,
       28 minutes on two cores.
     - costs time
     - Netlists that differ only by renaming inputs that occur once are
       placed once; the proof enumerates every class up to four inputs and
       at five compares R with the least placer result over the classes; the
       enumeration's optima are a committed fixture that CI regenerates once.
     - tests/test_fixture.py, whose regeneration time is in doc/budget.rst;
       the class counts in the fixture. The SP_4_4 counts wait for
       ``ombra survey`` (pending row release1:command:survey).
   * - DR-14
     - With the second wave, full 7 × 7 tables for every side-input state at
       both corners would take about 49 minutes on two cores, and the budget
       had no line for the kit-cell routing or the survey.
     - blocks release
     - ``ombra char`` runs every side state at the grid's four corner
       points first, and full tables only for the states that are slowest at
       one of them; the time per transient is measured on INV_X1; every stage
       has a budget line.
     - tests/test_char.py (the slowest state in either order); signoff's
       liberty and arcs checks; the transient time and the characterisation
       stage in doc/budget.rst.

Probe findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 32 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - P-1
     - nBuLay drawn on the cell outline fails nmosi.b on a lone cell,
       because the deck checks the nBuLay enclosure of isolated Activ
       whether or not a ring is closed.
     - blocks release
     - nBuLay is the cell outline grown by 1.24 um on every side.
     - signoff drc and lvs of every cell in CI.
   * - P-2
     - With NWell on the cell outline, Magic extracts the PMOS as a PNP
       (P+ in a narrow NWell-over-nBuLay region is read as an emitter), and
       lvs fails.
     - blocks release
     - The NWell band runs 0.72 um past the left and right cell edges.
     - signoff drc and lvs of every cell in CI.
   * - P-3
     - signoff's lvs does not judge a tap's ties in its own cell, so the tap
       fault cannot fail lvs of BIASTAP.
     - confirms DR-2
     - As DR-2.
     - As DR-2.

Second review
-------------

Two more cases concern the bias path and the macro boundary.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 32 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - S-1
     - An open VPW bias path, such as a tap without its via to the VPW bar or
       row straps left unjoined, passes lvs because VPW is a joined port. It
       also passes ``ombra wells`` as planned, which checks only that the
       bodies reach a tap.
     - blocks release
     - The case held for the tap: a copy of BIASTAP drawn without the Via2
       to its lower VPW bar passed signoff's drc and lvs
       (``signoff run --only drc,lvs`` on the patched copy, run once).
       ``ombra ties`` now traces every tie of the tap to its bar, and the
       [[fault]] tap_open_vpw_via plants that open and must fail it. On the
       block, ``ombra wells`` keeps only the top cell's labels on metal, one
       to a name, so every NMOS body must reach the one top-level VPW pin
       through tie, vias and straps, with no net joined by label.
     - ``ombra ties BIASTAP`` in CI and the fault tap_open_vpw_via for the
       tap; ``ombra wells`` on the block, tests/test_wells.py (a pin on an
       unjoined strap, no pin) and the fault split_vpw_straps for the
       straps; pending rows release1:macro:cmp8 and release1:command:tile
       for the macro.
   * - S-2
     - A macro LEF that leaves out the well ring, the nBuLay and the space to
       foreign wells lets a block placer set a kit cell against the macro,
       which breaks NBL.e and shorts VNW to VDD.
     - blocks release
     - Not built yet, and not run: no macro exists. The macro's LEF SIZE
       must enclose the ring, all of its nBuLay and the space to unrelated
       wells, and one macro is to be checked with kit cells abutting each
       side.
     - Pending rows release1:macro:cmp8 and release1:command:tile.

Review of the first release
---------------------------

R-1 to R-7 are own checks of the first release, as landed, that cannot show the fault they are
named for, and figures that no run printed. R-8 to R-16 are the project's own checks, after the
two repairs, run on faulty inputs made for the purpose. For each finding the failing case was
first written as a test and run against the unmended code, where it failed as the row says; the
fix followed. A case that still fails after the fix stays in the suite as a listed miss (an
expected failure with a strict marker). A case that only signoff's own bench can show is a
listed miss of this page instead, named in its row with the reason; it is no pending row,
because nothing fails under it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 32 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R-1
     - ``signoff extract`` of BIASTAP left the VNW and VPW ports joined to
       nothing: the wells were the floating nodes ``vnw_`` and ``vpw_``, so the DC
       bench printed 0 pA whatever the ties did. Magic joins each bar to its
       well (equiv lines in the .ext), but signoff leaves the port of a cell
       without devices unjoined when its first label lies on a well, and the
       tap's 31/2 and 40/25 text also named a well that no tie reached.
     - wrong result
     - The cause is the drawing. BIASTAP draws no text on its wells, which
       take their names through the ties, and ``ombra ties`` refuses any
       well text on the tap. ``benches/tap.sp`` steps VPW by −0.3 V and VNW
       by +0.3 V and prints the charge drawn through each port, whose least
       values tap_vpw_charge and tap_vnw_charge set (R-9 gives the limits and
       the figures). The DC rows, which could never fail on a netlist of
       capacitors, are gone. One open tie of two is not seen by the bench
       (R-9); that case is left to ``ombra ties`` (R-8).
     - tests/test_tap.py::test_any_well_label_fails; the [[fault]] entries
       tap_vpw_untied and tap_vnw_untied, caught by spec.
   * - R-2
     - ``ombra ties`` walked upward from each tie to Metal3 and read Metal3
       text only. A BIASTAP with Metal1 from its lower P+ tie to the VSS
       rail, and one with Metal1 from an N+ tie to the VDD rail, both
       passed, each tie printed as reaching VPW or VNW alone.
     - blocks release
     - The trace extracts the tap's nets with KLayout's LayoutToNetlist from
       Activ to TopMetal2, each layer joined to itself and to the next, and
       attaches every label on a metal's drawing, pin and text layer to its
       metal without joining nets by label. A tie fails when its net
       carries any name but its own, or none.
     - tests/test_tap.py::test_p_tie_shorted_to_vss_fails,
       ::test_n_tie_shorted_to_vdd_fails,
       ::test_metal1_one_unit_short_of_the_rail_passes,
       ::test_tie_reaching_two_bars_fails,
       ::test_open_via_to_the_vpw_bar_fails, ::test_missing_layout_fails,
       ::test_garbled_layout_fails, ::test_truncated_layout_fails; the
       [[fault]] tap_open_vpw_via.
   * - R-3
     - block/pins.tcl marked a pin routed when its net had any wire, and
       ombra/block/pinaccess.py read a report with no marker as clean: a crash
       message in place of 5_route_drc.rpt gave every pin clean, a net wired
       only on Metal3 reached all of its pins, and a marker inside another
       pin's bounding box counted on both. ORFS sized the core before the
       tap columns went in, so the ombra block read 43% in
       ``report_design_area`` at CORE_UTILIZATION = 35.
     - wrong result
     - block/pins.tcl writes every pin, wire and via shape; a pin is reached
       only where a shape of its own net overlaps it on its layer (R-15
       replaces this rule with the joined net). The
       report is read only in the detailed router's format (an empty one is
       clean), and its count must equal the router's last pass in
       5_2_route.log. ``python3 -m ombra.block.flow floorplan`` writes CORE_AREA
       with the tap columns counted. doc/pin_access.rst gives first-pass
       violations, vias and wire length on each layer, and a utilisation
       sweep of both libraries. With the taps counted, the kit block failed
       detailed placement at 92% and the ombra block at 94%, so the
       84% limit of the finding did not show.
     - tests/test_pinaccess.py::test_wired_but_open_net_reaches_no_pin,
       ::test_garbled_report_fails, ::test_missing_report_fails,
       ::test_one_violation_on_one_pin, ::test_report_and_log_must_agree;
       tests/test_block.py::test_floorplan_counts_the_taps; ``make
       pin-access`` in CI; the sweep runs named in doc/pin_access.rst.
   * - R-4
     - A copy whose ``reorderings()`` returns only the tree from five
       literals on printed "330 placer costs compared with the enumeration,
       0 differ". The reference also took ``reorderings()``,
       ``read_once()``, ``Unit.nodes`` and the contact rule from the
       placer's modules, and ombra/cell/rows.py held a second copy of the rule.
     - wrong result
     - ombra/place/reference.py reads only the expression parser and writes its
       own read-once functions, netlists, node lists, contact rule, series
       orders and classes. The proof prints three lines: costs compared
       with the enumeration, reordered results at five inputs against the
       least over the reference's classes, and class counts. The fault is
       kept as tests/faults/reorderings_tree_only.patch, and ombra/cell/rows.py
       reads the placer's rule.
     - tests/test_placement.py::test_proof_catches_reorderings_of_the_tree_only,
       ::test_least_over_the_reference_classes_in_either_order,
       ::test_least_over_too_few_classes_differs,
       ::test_class_count_of_the_reference_differs;
       tests/test_rows.py::test_stage_output_with_two_terminals_in_a_row_is_contacted;
       the [[fault]] reorderings_tree_only.
   * - R-5
     - doc/placement.rst and doc/budget.rst gave 324 costs compared and 157
       and 4 of 324 for the two patches, where the commit that carried them
       printed 330, 161 and 7.
     - none
     - Every proof and fixture figure on both pages is quoted from a run
       named beside it.
     - The runs named in doc/placement.rst and doc/budget.rst.
   * - R-6
     - tests/test_liberty.py read the Liberty with OpenSTA and Yosys,
       tests/test_cell.py checked the LEF's SIZE, SITE and pins, and
       tests/test_char.py compared one delay with a second ngspice run: all
       three repeat signoff's liberty, lef and arcs checks.
     - none
     - The three tests are removed, with the deck that only the last one
       read. Figures that signoff does not simulate again keep their tests.
     - signoff's liberty, lef and arcs checks.
   * - R-7
     - The tap_pwell_to_vss patch removed the VPW Metal2 but kept the P+
       ties' Via1 cuts, which then had no Metal2 over them (rule M2.c1), so
       the fault failed DRC as well as LVS.
     - none
     - The patch drops the Via1 cuts too, so that the fault fails routed on
       the NMOS bodies that it moves to VSS. No test now runs DRC on the
       patched tap: the test that did so repeated signoff's drc check and
       was removed with R-13.
     - the [[fault]] tap_pwell_to_vss, caught by routed.
   * - R-8
     - ``ombra ties`` passed BIASTAP, exit 0, with the upper P+ tie removed
       whole, with its Activ deleted and its contacts left, with its Via1
       removed and a VPW text on its Metal1, with the lowest Via2 removed and
       a VPW text on the floating Metal2, and with the VSS labels deleted and
       a P+ tie joined to the rail. The trace asked only for one tie of each
       kind and took a label on the tie's net in place of a Metal3 pin.
     - wrong result
     - ombra/cell/tap.py lists every tie that it draws (kind, Activ,
       contacts, Via1, Via2 and the Metal3 bar that it must reach) and the
       rails. ``ombra ties`` judges the built tap against that list: each
       tie in its implant and well with every contact and cut on its own
       net; that net, extracted without joining by label, holding the Metal3
       pin of its own bar and no other name; no Activ beyond the listed
       ties; each rail carrying its own label and no tie. A text on a lower
       metal never names a tie's net.
     - tests/test_tap.py::test_tap_without_its_upper_p_tie_fails,
       ::test_contacts_left_without_their_activ_fail,
       ::test_label_on_metal1_in_place_of_via1_fails,
       ::test_label_on_metal2_in_place_of_via2_fails,
       ::test_p_tie_on_an_unlabelled_vss_rail_fails,
       ::test_unlabelled_vss_rails_fail, ::test_tie_short_of_a_contact_fails,
       ::test_via2_one_unit_off_its_place_fails,
       ::test_bar_reached_through_a_cut_the_source_does_not_draw_fails,
       ::test_activ_the_source_does_not_draw_fails,
       ::test_activ_one_unit_short_of_its_box_fails,
       ::test_p_tie_drawn_as_an_n_tie_fails, ::test_source_without_ties_fails,
       ::test_ties_command_on_a_gate_fails,
       ::test_ties_command_without_a_source_fails and the earlier cases of the
       file; ``ombra ties BIASTAP`` in CI; the [[fault]] tap_open_vpw_via.
   * - R-9
     - ``signoff extract`` writes BIASTAP as capacitors alone, so the tap
       bench reads mostly the bars' own metal. A p-well untied at its
       contacts read 0.2189 fC on VPW against 0.2415 fC as drawn and met the
       least of 0.15 fC; an NWell untied at its contacts read 0.1337 fC
       against 0.1348 fC.
     - wrong result
     - tap_vpw_charge asks at least 0.227 fC and tap_vnw_charge 0.106 fC, each
       midway between the highest reading of a well untied at one level and
       the lowest of a tied well, the other well's faults included. The
       figures are in doc/template.rst, section Tap bench, from ``signoff sim
       signoff/ombra.toml tap`` at f647a93 on copies of the built tap with the
       named cuts removed; both corners read the same. The [[fault]]
       tap_vpw_contacts_open draws the tap without its P+ contacts; it met the
       old least and misses the new one. Listed misses of this page: an NWell
       untied at its contacts (0.1337 fC, within the 0.1307 to 0.1399 fC of
       tied NWells) and one open tie of two at any level (at or above the tap
       as drawn), both left to ``ombra ties`` (R-8).
     - the [[fault]] entries tap_vpw_contacts_open, tap_vpw_untied and
       tap_vnw_untied, caught by spec; ``ombra ties`` for the two listed
       misses.
   * - R-10
     - The step study ran at the grid corners and at (2.5074 ns, 23.4 fF) and
       (1.263 ns, 1 fF), where the step hardly matters, while the page named
       (0.6408 ns, 1 fF). At the middle input transitions of the lightest
       load a step of 8 to 10 ps spans the output edge in a few steps:
       INV_X1's rise transition at (0.0966 ns, 1 fF) was 33.54 ps in the
       committed Liberty against 31.97 ps converged.
     - wrong result
     - Each point runs at a fortieth of its input ramp, and again at a
       fortieth of its measured output edge while its step is longer than
       that edge over 39, at most three runs a point, with no cap.
       Transients integrate by the trapezoidal rule, which conserves the
       charge that the energy is summed from, and the settled windows hold
       time points through a breakpoint. The study runs INV_X1 and OAI211_X1
       at every input transition of the two lightest loads and at the grid
       corners at both corners, and two points against a 0.25 ps step;
       a twentieth and a thirtieth of each edge left the internal energy at
       (2.5074 ns, 300 fF) past its 0.05 fJ floor. The library is
       characterised again at the new step. doc/characterisation.rst gives
       the runs.
     - ``python3 -m ombra.char.step`` in ``make char`` (INV_X1's light-load
       points at half the step); tests/test_step.py::
       test_point_with_an_edge_longer_than_its_ramp_runs_once,
       ::test_point_with_a_short_edge_is_run_again_on_its_edge,
       ::test_step_just_inside_and_just_past_the_edge_over_one_step_fewer,
       ::test_half_the_step_halves_the_first_run_and_the_rerun,
       ::test_reruns_land_on_their_own_points_in_either_order,
       ::test_edge_that_keeps_shrinking_fails_after_the_last_run; the study
       ``python3 -m ombra.char.step --study`` outside CI.
   * - R-11
     - tests/test_step.py's case for ``worst()`` gave both rows the same
       share of their limit, so a ``worst()`` that picked by point name
       passed in both orders.
     - none
     - The rows use 0.8 and 0.7 of their limits, and the row with the
       smaller share has the larger change and the later name. The
       name-picking ``worst()`` now fails in both orders.
     - tests/test_step.py::test_worst_share_of_the_limit_in_either_order.
   * - R-12
     - doc/characterisation.rst explained 0.089 fJ between the characteriser
       and the hand calculation with a study that was not kept, and gave the
       energy fault's failure with no run; this page quoted the tap's charge
       with its text on the wells, its figures untied, the DRC markers of the
       old tap_pwell_to_vss patch and the NMOS bodies that the fault moves,
       with no run beside them.
     - none
     - The energy figures are those of ``pytest -s tests/test_energy.py`` and
       of the step study's 0.25 ps run, each with its commit, and the fault's
       failure is that of the same test on a patched copy. The tap's figures
       are those of R-9. The figures of the unmended tap, of the old patch's
       markers and of the moved bodies are taken out.
     - the runs named in doc/characterisation.rst and in R-9.
   * - R-13
     - tests/test_tap_bench.py asserted that ``signoff sim`` judged the tap's
       spec rows met, repeated the [[fault]] entries tap_vpw_untied and
       tap_vnw_untied and the open VPW via as a listed miss, and ran
       ``signoff run --only drc`` on the tap_pwell_to_vss patch: all verdicts
       that signoff makes.
     - none
     - Those tests are removed. The file runs benches/tap.sp in ngspice on
       capacitors of known value, in both orders and at both supplies, on the
       netlist that ``signoff extract`` writes, and on a missing netlist, a
       garbled netlist and a garbled figure, which must fail. Listed miss: a
       capacitor line with no value, or with a second number, still gives a
       figure, because ngspice warns and goes on.
     - tests/test_tap_bench.py::test_deck_reads_the_charge_of_each_port,
       ::test_deck_steps_vnw_from_each_supply, ::test_deck_on_the_extracted_tap,
       ::test_missing_netlist_fails, ::test_garbled_netlist_fails,
       ::test_missing_or_garbled_figure_fails,
       ::test_capacitor_line_without_one_value_fails (listed miss).
   * - R-14
     - ombra/place/reference.py took Sizes from ombra/place/sizes.py, so a
       fault in ``Sizes.of`` reached the placer and its reference alike: with
       tests/faults/reach_for_lds.patch (``Sizes.of`` takes the Metal1 reach,
       0.34 um, for L_DS) and the fixture written again, the proof printed
       0 differ on all three lines. Its comment named a moved path.
     - wrong result
     - The reference reads ombra/place/measured.yaml with a reader of its own
       and imports nothing from sizes.py; it fails on a missing file, a
       missing dimension, a value that is not a length in whole nanometres
       above zero, and an L_T(2) not above L_T(1). With the patch the
       rewritten fixture equals the committed one, and the proof stops with
       exit 1 on the sizes that differ.
     - tests/test_placement.py::test_sizes_fault_reaches_the_placer_alone;
       tests/test_reference.py::test_reference_reads_no_placer_module and the
       reader's cases.
   * - R-15
     - ombra/block/pinaccess.py counted a pin as reached when any shape of
       its net overlapped it: three pins with unjoined Metal1 stubs counted
       3 of 3. A row with ``inf`` coordinates ended in a traceback, and
       ``1e3`` was read as 1000.
     - wrong result
     - block/pins.tcl also writes the block's ports. A pin is reached only
       when its net's wires and vias join all the net's pins and ports into
       one piece, shapes joining where they overlap on one layer or between
       a cut and the metal next to it; a port also joins a wire of its layer
       along a shared edge, where the detailed router ends its wire. A pin
       alone on its net is not reached. Coordinates must be plain decimals.
       ``make block``, ``make block-kit`` and ``make pin-access`` with
       NUM_CORES=1 (blocks built at f983612, counted at 03d78a8) read 415 of
       415 and 359 of 359 pins reached; without the edge join the ombra
       block read 53 of its 415 pins unreached.
     - tests/test_pinaccess.py::test_open_net_of_unjoined_stubs_reaches_no_pin,
       ::test_stubs_joined_on_metal2,
       ::test_coordinate_out_of_the_table_format_fails,
       ::test_join_limits_in_both_orders, ::test_edge_join_limits_in_both_orders,
       ::test_port_joins_on_its_edge, ::test_net_of_one_terminal_is_open,
       ::test_pins_tcl_on_a_tiny_routed_block; ``make pin-access`` in CI.
   * - R-16
     - ombra/cell/template.py and ombra/cell/ties.py each typed GDS layer
       numbers, and ombra/block/wells.py the text datatype.
     - none
     - One table, ombra/cell/layers.py, names the kit's layers as its layer
       properties file does, and the template, the tie trace and the well
       check read it. Every cell built by ``ombra cell`` from a copy of
       d5eb5e5, which brought in the table, is identical under KLayout's
       LayoutDiff (``klayout.db.LayoutDiff.compare``, texts included) to
       the same cell built from a copy of its parent 94d30ec.
     - tests/test_layers.py::test_table_matches_the_kit,
       ::test_changed_number_fails, ::test_template_reads_the_table,
       ::test_trace_and_well_check_read_the_table and the cases of a missing
       or garbled properties file.

Review of the second-wave plan
------------------------------

W-1 to W-5 are faults between the parts of the plan as changed for the second wave, derived from
the requirements and the plan by arithmetic and not from a run. Each case is taken with the part
that it concerns; a case whose part is not built yet names the entry in signoff/pending that
holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 32 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - W-1
     - Checking that halving the time step moves no table value by 0.5% on every table
       would double the characterisation, and a relative bound can never settle for
       internal energy, a small remainder of the supply energy. An energy split that
       moves the load's charge from one edge to the other, or swaps the edges, passes
       signoff, which judges only the sum.
     - blocks release
     - The step of each point follows from its own edges, with the share fixed by a
       recorded study of INV_X1 and OAI211_X1 (AOI221_X1 is not drawn yet), as R-10 gives
       it; ``make char`` reruns only INV_X1's light-load points at half the step and bounds
       delay and transition by 0.5% or 0.5 ps, energy by an absolute 0.05 fJ. Energy is
       booked as E_rise = VDD·(Q_VDD − C_L·ΔV_out), E_fall = VDD·Q_VDD, both less leakage,
       and one point is compared with a hand calculation from a deck of its own.
     - ``python3 -m ombra.char.step`` in ``make char``; tests/test_step.py;
       tests/test_energy.py; the [[fault]] energy_edges_swapped. doc/characterisation.rst
       gives the study.
   * - W-2
     - Once the block buffers with the library's own cells, it can lose row cells: no
       constant brings in TIEHI and TIELO, remove_buffers drops BUF_X2, repair_design
       swaps INV_X1 and INV_X4, and antenna repair may insert the kit's antenna cell.
     - blocks release
     - Not built yet: the block has no buffering until INV_X4, BUF_X2, TIEHI and TIELO are
       drawn. The plan's fix (dont_touch instances, ties on real inputs, the master check
       after every stage, antenna repair off) goes in with them.
     - signoff/pending: release1:cell:INV_X4, release1:cell:BUF_X2, release1:cell:TIEHI,
       release1:cell:TIELO.
   * - W-3
     - A utilisation sweep inside CI would cost about 30 minutes on two cores, and
       CORE_UTILIZATION sized by the flow before taps and port buffers exist is not the
       utilisation that the placer meets.
     - costs time
     - Already handled with the first release's repair (R-3): ``make sweep`` is a study
       outside CI, its utilisation read from ``report_design_area``, and
       ``python3 -m ombra.block.flow floorplan`` sizes CORE_AREA with the tap columns
       counted.
     - doc/pin_access.rst with its runs named;
       tests/test_block.py::test_sweep_utilisation_from_report_design_area and the
       floorplan tests.
   * - W-4
     - A frame tile with kit inverters only in R0 above the macro tests the harmless
       side: the kit cell's NWell overhangs its outline by 0.39 um at the top, so an MX
       row needs 2.59 um where R0 needs 0.65 um, and ``ombra wells`` on the frame would
       fail on the kit cells.
     - wrong result
     - Not built yet: no macro exists. The fix (kit inverters in R0 and MX above and
       below, SIZE including the overhang, ``ombra wells`` on the macro only, the frame's
       checks in the budget) goes in with the macro.
     - signoff/pending: release1:macro:cmp8, release1:command:tile.
   * - W-5
     - A bias sweep to 0.6 V reverse puts VNW at 1.8 V against a PMOS gate at 0 V and the
       isolated NMOS drains within 0.1 V of their breakdown.
     - wrong result
     - Fixed with the bias study: the sweep runs from the deepest 50 mV step not past a
       reverse bias of 1.65 V − VDD (−0.45 V at typ_1p20V_25C, −0.55 V at
       slow_1p08V_125C) to +0.3 V, so VNW never exceeds 1.65 V (Process Specification,
       sections 2.2 and 2.3). The bench and the datasheet stay at ±0.3 V.
     - ``bias.sweep_points`` in ombra/char/bias.py and its test in tests/test_bias.py;
       doc/bias.rst gives the range and the sweep tables.

Review of the output-wiring changes
-----------------------------------

V-3 and V-4 concern the cells in the plan as changed for the output's wiring. Both rest on the
cell template's arithmetic, with no simulation behind them; the cases of that plan that concern
the step and the tap went in with the characterisation and tap repairs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 32 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - V-3
     - At the kit's _1 widths the compact channel keeps tracks k = 3 and 4 only. AOI21
       needs m = 2 and a contact row, OAI211 m = 2 and two contact rows, so a study of
       INV and NAND2 alone would say nothing of them, and a CDL written once per half
       would fail lvs on a compact NAND2, since netgen never merges series stacks.
     - wrong result
     - Fixed. ``cellgen.compact_fit`` counts m and the contact rows from the placement
       before anything is drawn, and a compact cell that needs more than two tracks is
       refused: INV 1, NAND2 2, AOI21 3 and OAI211 4. The CDL writer writes the network
       once for a compact cell and once per half for a split one. Split and compact cells
       share the NWell edge and the pSD edge at 1.80 um. ``signoff run
       signoff/ombra.toml --only abutment`` after ``make cells`` at 14d3419 (compact INV_X1
       and NAND2_X1, split AOI21_X1 and OAI211_X1, BIASTAP and the fill cells) found no
       violation on 136 side-by-side junctions in 16 rows, and so did the same run on a copy
       of 14d3419 with AOI21_X1 and OAI211_X1 set short in their sources and their LEF
       copied from the build. The study covers all four cells.
     - tests/test_arrangement.py (the counts, NAND2 exactly fitting and AOI21 just past,
       the refusal, the CDL of both arrangements); signoff drc, abutment and lvs;
       doc/template.rst, sections Compact fit and Output wiring study.
   * - V-4
     - Short pin stripes alone leave the output of a split inverter running the height
       of the cell, about 1.06 fF to fixed nodes, so it stays at 1.29 times the kit
       schematic's energy or more.
     - target unreachable
     - Partly wrong, and the miss stands. The output of a split cell must join the NMOS and
       PMOS rows in both halves as well as cross the rail, so its stripe keeps the length
       that doc/template.rst gives however the halves are joined; short joins took the
       input off the output's side and cut the coupling from 0.341 to 0.164 fF, but the
       longer row bars raised C_Y from 1.064 to 1.259 fF, and split INV_X1 measured 1.45
       and 1.59 times against its 1.30. INV_X1 and NAND2_X1 are therefore compact, at 1.18
       to 1.26 times against their 1.15, still misses; AOI21_X1 and OAI211_X1 stay split.
     - doc/template.rst, section Output wiring study, from ``python3 -m
       ombra.char.wiring``; tests/test_wiring.py for the bench.

Review of the characterisation plan
-----------------------------------

X-1 to X-4 are the ways in which an estimated step or window of the plan for characterisation
at a breakpoint step goes wrong; their figures come from single transients on the extracted
cells of 3019e61. Each case is a test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 32 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - X-1
     - A window sized from the lighter load's unscaled edge ends while the load still
       charges, and the tail average, taken as leakage, is subtracted: INV_X1 at
       slow_1p08V_125C, (0.0966 ns, 23.4 fF), booked −5.343 fJ where 3.604 fJ is right,
       and OAI211_X1 missed the 0.05 fJ floor at 42 of 49 points, while its delays and
       transitions stayed right.
     - wrong result
     - Fixed. The measured edge judges every run after the fact: a window that ends
       before the ramp's end or the output's crossing plus five measured edges, or a step
       longer than the measured edge over 49, runs the point again from its own measured
       figures, at most three runs. Energy is no longer booked against a tail average.
     - tests/test_char.py::test_window_from_the_lighter_load_is_caught_and_run_again (the
       point at ngspice, run twice and within the floor of the right figure);
       tests/test_step.py::test_deliberately_short_estimate_is_run_again and the window
       and step tests beside it.
   * - X-2
     - A slow ramp into a fast output: with the window at the output's crossing plus five
       edges, the kit's sg13g2_buf_2 schematic at (2.5074 ns, 1 fF) loses part of its fall
       energy, since the ramp goes on after the window; signoff's 5% on the sum does not
       see it.
     - wrong result
     - Fixed. The booked interval and the window end at the later of the ramp's end and
       the crossing plus five edges. The loss found here was 3.75% of the fall energy,
       not the 7.6% of the finding; the booked ends of buf_2 and inv_2 at that point come
       before the ramp's end by 0.32 to 1.12 ns without the rule's later-of.
     - tests/test_booking.py (buf_2 and inv_2 at the slowest ramp and lightest load, the
       booked end against the ramp's end and the energy against a long run);
       tests/test_step.py::test_booking_ends_at_the_later_of_ramp_and_edges.
   * - X-3
     - With a perfect estimate and no second run, INV_X1 costs 0.049, AOI21_X1 0.236
       and OAI211_X1 0.275 to 0.334 core-seconds a point; an estimate that costs a second
       run a point puts the library near 63 minutes on two cores.
     - costs time
     - Handled: an estimate errs long for the window and short for the step, and where it
       would be more than three times the nearest measured edge a cheap probe run is made
       instead. The share of points that ran more than once is printed by ``ombra char``
       and recorded in doc/budget.rst.
     - doc/budget.rst, section Characterisation.
   * - X-4
     - A stacked cell does not settle within any window: OAI211_X1 at slow_1p08V_125C,
       (2.5074 ns, 1 fF), draws 88 nA 0.5 ns after the ramp and 1.7 nA at 64 ns against
       0.091 nA at DC, so energy booked less a tail average moves with the window.
     - wrong result
     - Fixed. Energy is booked from the ramp's start to the booked end, less each input
       state's DC supply current from the leakage runs. OAI211_X1 C rise at that point,
       the arc with the most charge above DC after the booked end, read 10.7205 fJ on
       3019e61 and 10.9265 fJ on e43c7ca, against 10.9263 fJ from a long run of a deck of its
       own booked over the same interval.
     - tests/test_booking.py::test_stacked_energy_against_a_long_run; the long comparison
       of ``python3 -m ombra.char.step --study`` (doc/characterisation.rst).

Review of the landings up to 3019e61
------------------------------------

R-17 to R-24 come from small changes made alone to the project's own checks at 3019e61, from
faults drawn into the tap's GDS, and from separate decks of the bias study. The bias study's
figures, the compact cells' light-load transitions and energies, and ``ombra ties`` on the five
earlier false passes and 22 new kinds of GDS fault held; the rows below are what did not. Each case that code can show was written
as a test and run on the unmended code or under the change that it names, where it failed; the
fix followed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 32 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R-17
     - Each change alone left its tests passing: ``worst_delay`` in ombra/char/bias.py
       taking the least delay, the pick of the least leakage over the sweep taking the
       greatest, the VPW term of the static power multiplied by 0, the wiring bench's fall
       columns taking the rise results and its input capacitance taken from the rising
       input alone, and the branch of ``ombra ties`` that reports a tie which does not
       reach its own bar, disabled.
     - wrong result
     - Each pick is tested with unequal values in both orders. The least leakage of a sweep
       is ``least_bias``, which also says whether it lies inside the sweep or at an end.
       The static power of INV_X1 at slow_1p08V_125C is compared with a hand sum of V·I
       over VDD, VNW, VPW and the input from a second deck, at forward bias with the input
       high and at reverse bias with it low, within 1e-4; there the VPW term is 4.2% and
       0.31% of the sum. At typ_1p20V_25C it is 4.5e-5 of the sum, below the figures that
       the deck prints, so the case stands at the slow corner. The wiring bench keeps its input capacitance by input edge, and NAND2_X1's B arc at (0.0966 ns, 23.4 fF) agrees with the typical Liberty within 0.006% in delay and 0.03% in capacitance on each edge, where the Liberty's edges lie 27% and 1.9% apart; the test fails if they come within twice its 0.5% bound. The bench also books energy as ``ombra char`` does. Under each change,
       on a copy, the named test failed.
     - tests/test_bias.py::test_worst_delay_takes_the_slowest_arc_and_state,
       ::test_least_bias_is_found_and_placed; tests/test_bias_study.py::
       test_static_figures_match_a_hand_sum_from_a_second_deck; tests/test_wiring.py::test_nand_edges_against_the_typical_liberty,
       ::test_edges_kept_apart_in_either_order;
       tests/test_tap.py::test_tie_on_a_bar_short_of_the_tap_fails.
   * - R-18
     - tests/test_tap_bench.py defined and tested its own deck runner and figure reader,
       so its failure cases held test code alone; the tap deck and its runs set no thread
       count. ``test_saturation_range_tells_a_factor_of_two`` held a constant of the test,
       and ``test_poly_keeps_gat_b`` repeated signoff's drc.
     - check cannot fail
     - ombra/cell/tap_bench.py writes the deck as signoff feeds it and runs it through
       ``ombra.char.bias.run_deck``, in its own folder with one thread, and reads each
       figure once and finite. benches/tap.sp and benches/bias.sp set one thread in their
       control blocks, and signoff/ombra.toml sets it for every simulation that signoff
       runs (``[spice] init``). The lone devices' zero-bias currents are held to the
       Process Specification's range at the typical corner by ``bias.device_check``, which
       the study runs. ``test_poly_keeps_gat_b`` is removed.
     - tests/test_tap_bench.py (missing figure, figure printed twice, garbled and missing
       netlist, missing deck, missing ngspice, one thread in every run, and the listed
       miss); tests/test_bias_study.py::test_lone_device_off_by_a_factor_of_two_fails,
       ::test_lone_device_missing_fails.
   * - R-19
     - BIASTAP without nBuLay, or with nBuLay only above y = 1.0 um, passed ``ombra ties``,
       the tap bench and signoff's drc and lvs in its own cell; its P+ ties then tie VPW to
       the substrate wherever no neighbour's nBuLay covers the tap. A bar without its Metal3
       pin shape was reported as named by text on lower metal.
     - blocks release
     - ``ombra ties`` fails a P+ tie that does not lie over nBuLay reaching 1.24 um beyond
       its Activ (nmosi.b), or that lies outside the p-well bands which run across the tap
       at the height of the rows' NMOS. A tie whose net reaches the bar's Metal3 without its
       pin shape is reported as a missing pin shape.
     - tests/test_tap.py::test_tap_without_nbulay_fails,
       ::test_nbulay_only_above_the_lower_band_fails, ::test_nbulay_reach_at_the_rule (one
       grid step short on each side fails, the rule's reach passes),
       ::test_p_tie_in_a_pocket_apart_from_the_nmos_band_fails,
       ::test_bar_without_its_pin_shape_fails; [[fault]] tap_without_nbulay.
   * - R-20
     - At slow_1p08V_125C reverse bias raised the cells' leakage past a shallow least, and
       at forward bias the VDD current rose far more than the net power, while the pages
       gave reverse bias down to 1.65 V − VDD as a plain gain and the end of the sweep at
       typ_1p20V_25C as the least.
     - misleads the user
     - The study gives, at each corner, the VDD, VNW and VPW currents and the high inputs'
       gate power beside the net power, each cell's least leakage over the sweep with
       whether it is a minimum or the sweep's end, the share of the least that is gate
       power, the VNW and VPW currents of every input state at forward and reverse bias and
       at the deepest point, and a paragraph of guidance written from those figures. It
       states that the NWell-to-substrate and p-well-to-nBuLay junctions are not in the
       extracted netlists. The datasheet's bias section follows it. In the study at
       685c21d the least lies inside the sweep at slow_1p08V_125C, from −0.10 V (AOI21_X1)
       to −0.30 V (INV_X1), and at the deepest point, −0.45 V, at typ_1p20V_25C. The
       separate decks that split each device's currents into junction, tunnelling and GIDL
       parts were not rerun; the study gives port currents.
     - tests/test_bias.py::test_least_bias_is_found_and_placed (a minimum inside, at
       either end, a tie, each in both orders), ::test_least_bias_of_a_short_sweep_fails,
       ::test_guidance_tells_a_minimum_from_the_sweep_end,
       ::test_guidance_without_a_cell_at_the_corner_fails, ::test_mean_static_*,
       ::test_picoamps_keep_small_currents_apart_from_zero; the hand sum of R-17;
       doc/bias.rst and doc/datasheet.rst.
   * - R-21
     - doc/template.rst, doc/design_review.rst and doc/budget.rst gave figures that no
       committed command prints, or with no run named, an arithmetic slip, and sentences
       that give a choice to a person.
     - wrong record
     - Each figure now names its run or is dropped: the variant energy and the kit's output
       capacitance are gone (no committed code draws the one, and the kit's Liberty gives
       no output capacitance); the 6.83 um stripe is measured on ``ombra cell INV_X1
       --arrangement split`` at 14d3419 (Metal2 from y = 0.365 to 7.195 um); the input
       capacitance saving is the table's 12.5% for AOI21_X1 and 15.2% for OAI211_X1; the
       abutment and LayoutDiff runs are named in V-3 and R-16; the budget's point count is
       derived cell by cell. Sentences state the design and the run.
     - the pages as they stand.
   * - R-22
     - Seven modules and a test fell back to one machine's kit folder when PDK_ROOT was
       unset.
     - wrong result
     - ``ombra.kit.kit_folder`` alone reads PDK_ROOT. An unset or empty PDK_ROOT, or one
       that holds no ihp-sg13g2, is an error that names the variable and the path; every
       command reports it and exits 1. The Makefile no longer builds a kit path of its own.
     - tests/test_kit.py (unset, empty, a root without the kit and the kit name nokit
       through every reader; the right root; the command line).
   * - R-23
     - README.md held the manual in fifteen dense paragraphs.
     - hard to use
     - README.md keeps the design, the tools with signoff's verdict rule, the two set-up
       commands, a table of the commands, the cells and the repository. Each command's
       options and outputs are in doc/commands.rst, the block flow and the well check in
       doc/block.rst, and the tie check and the tap bench in doc/template.rst.
     - the pages as they stand.
   * - R-24
     - Lines of 150 characters in ombra/char/step.py, comments strung with colons in
       ombra/cell/template.py, short names in ombra/char/wiring.py and
       ombra/cell/cellgen.py.
     - style
     - Lines wrapped to the package's 100 columns, comments as labels, names as whole
       words. After the renames, ``make cells`` gave GDS identical under KLayout's LayoutDiff and ``strmcmp`` to a build of 14d3419, and the wiring bench's decks were byte-identical.
     - the files as they stand.
