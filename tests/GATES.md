# The gate matrix

Every gate of the project, and how it is shown to hold on each side of each of
its limits. A gate is only as good as the cases that try to get past it: this
file names, gate by gate, the test that tries each way, or says why there is
none. `python3 checks/gatesmd.py` (run by `tests/test_gates_md.py`) reads both
tables back: every gate of `checks/gatesmd.py` GATES has a row, every column a
test that exists or a reason, every gate its own bug.

Columns of the gates table:

- **code**: the gate's own code.
- **limits**: each limit the gate judges and where the specification states it
  (spec.tcl, project.tcl, block/spec.tcl, lib/grid.tcl, the kit's decks).
- **past each limit**: for each side of each limit and each kind of limit, the
  case just past it that must fail and the case just inside that must pass.
- **one item**: for a check over several corners, temperatures, ports, pins,
  clocks, arcs, files or layers, a case where a single item is just past the
  limit while all others pass, for each side and each term of the verdict;
  "none: REASON" where the gate has a single item.
- **min and max**: each worst, least or greatest value the gate judges, reports
  or writes to Liberty, given unequal inputs in both orders: the test fails
  when min and max change places.
- **broken input**: its input removed, emptied or garbled (a truncated report,
  a report without the section the gate reads, an unparsed line, a tool missing
  from PATH, a run that ends by its count) fails with a clear message, never a
  pass, a zero or a skip.
- **gate bug**: a patch of the gate's own code (`tests/gate_bugs/`, its first
  lines saying it is a deliberate test bug and what it damages) that
  `tests/test_gate_bugs.py` applies to a copy of the repo: the tests its header
  names must fail there.

Tests are named `test_FILE.py::test_NAME` (in tests/). A test that fails
because its gate has a hole stays in as a listed miss (`tests/misses.tsv`, a
strict xfail in CI, a row of the unmet list) until the gate is mended.

## Gates

| gate | code | limits | past each limit | one item | min and max | broken input | gate bug |
|---|---|---|---|---|---|---|---|
| DRC alone | `checks/drc.py` | 0 markers of every rule of the kit's KLayout DRC decks (run_drc.py: main deck, then sg13g2_maximal; values from their JSON and deck text, e.g. M1.a width 0.16, M1.b space 0.18, M1.d area 0.09 um², V1.c Via1 enclosure 0.01, Metal1 45° angles, the 5 nm grid), every marker kind counted, every deck part's "completed" line; the cell draws on Activ, GatPoly, Metal1 (template.tcl); density not judged (--no_density) | width, space (0.01 and one grid step), area, enclosure, angle, grid each one step past: `test_drc.py::test_limits_just_past_fail`; each at its limit: `test_drc.py::test_limits_at_limit_pass`<br>a cell's own copy, Metal1 0.17 from a drop: `test_cell_cases.py::test_case[setro_ddpl_and2_1-m1space_below.mag-drc]`; at 0.18: `test_cell_cases.py::test_case[setro_ddpl_and2_1-m1space_at.mag-drc]`<br>a layer of the three not drawn: `test_drc.py::test_needs_ihp_layers[no_gatpoly]`; all drawn: `test_drc.py::test_kit_cell_clean`<br>density: none: the deck runs with --no_density, a lone cell's density is not the chip's (chip.drc runs it) | one rule past (M1.d, a polygon of the second part, sg13g2_maximal), every other at its limit: `test_drc.py::test_one_rule_past_rest_at_limit`<br>one marker of one rule alone in the second of two reports, each kind (edge-pair, edge, polygon, box, text, unparsed): `test_drc.py::test_report_one_marker_fails`; none: `test_drc.py::test_report_clean_passes`<br>one deck part of several not completed (main, sg13g2_maximal, the last table under --mp): `test_drc.py::test_report_one_part_incomplete` | marker counts per rule unequal (M1.a 1, M1.b 3), items in both orders: `test_drc.py::test_marker_counts_by_rule[few_first]`, `test_drc.py::test_marker_counts_by_rule[many_first]` | report cut short, without its items, not a report, empty, missing; deck output with a traceback or an error of run_drc.py; no part completed: `test_drc.py::test_report_broken`<br>the maximal deck's KLayout crashing: `test_drc.py::test_crashed_deck_is_fail`; KLayout writing nothing: `test_drc.py::test_no_report_is_fail`; klayout not on PATH: `test_drc.py::test_klayout_not_on_path`<br>no kit, no layout, unknown top cell, a used run folder: `test_drc.py::test_bad_input`; empty, no cell, foreign layers, not GDS, truncated GDS: `test_drc.py::test_gate_on_bad_layout` | `gate_bugs/drc_alone.patch` |
| DRC in rows | `checks/abut.py` (two rows sharing VDD), `checks/drc.py` on it; the routed block's DRC (block/Makefile drc, the same decks) | 0 markers of the kit's DRC decks on our cell as drawn (N, FS) and mirrored (FN, S), beside itself and kit cells on both sides; every cell on the site grid edge to edge: prBoundary height the row's 3.78, width a multiple of the site 0.48 (template.tcl, equal to the kit LEF's SITE CoreSite); the routed block: 0 markers | Metal1 0.085 inside the right edge, 0.17 from its mirror (M1.b 0.18): `test_drc.py::test_rows_right_edge_metal[past]`; 0.09 inside: `test_drc.py::test_rows_right_edge_metal[at]`<br>prBoundary one site narrower than the drawing: `test_drc.py::test_abutment_catches_overlap`; kit cells and ours abutted: `test_drc.py::test_kit_abutment_clean`, `test_drc.py::test_our_cell_abutment_clean`<br>prBoundary height and width one dbu above and below, and at: `test_drc.py::test_abut_boundary_limits`<br>template.tcl's site or row one grid step off the kit LEF's either way, and equal: `test_drc.py::test_abut_site_against_kit_lef`<br>the routed block clean: `test_block.py::test_block_drc` | only the right-to-right junction of each row's eight fails M1.b, nowhere else: `test_drc.py::test_rows_right_edge_metal[past]`<br>each kit neighbour and orientation where abut.py's doc puts it (one dropped fails): `test_drc.py::test_abutment_neighbours_placed` | kit neighbours of unequal width (1.44 to 3.84 um) in both orders, no gap or overlap, each in its place: `test_drc.py::test_abutment_neighbours_placed[narrow_first]`, `test_drc.py::test_abutment_neighbours_placed[wide_first]`; site grid and shared VDD: `test_drc.py::test_abutment_array_geometry`; marker counts as DRC alone's | no layout, top name taken: `test_drc.py::test_bad_input`; a neighbour the kit lacks, none, another dbu, our cell missing: `test_drc.py::test_abut_bad_input`<br>no prBoundary: `test_drc.py::test_abut_boundary_limits[no_boundary]`; template.tcl without the row height: `test_drc.py::test_abut_site_against_kit_lef[no_entry]`<br>empty, no cell, foreign layers, not GDS, truncated GDS: `test_drc.py::test_gate_on_bad_layout[abut-truncated_gds]` and the other abut cases | `gate_bugs/drc_in_rows.patch` |
| LVS | `checks/lvs.py` | MOS W and L of each device equal to the schematic's: the kit's KLayout LVS deck (sg13g2.lvs) sets no tolerance on MOS parameters, so KLayout compares them exactly; the smallest change is one 0.005 um drawing grid step<br>the log says "Congratulations! Netlists match." and reaches the deck's run time line<br>every circuit, device, pin and net of the top cell's hierarchy paired in the cross-reference and an exact match<br>each pin paired under its own name, case included (the CDL's .SUBCKT line)<br>equal non-zero device counts, per circuit and flattened<br>a library cell's .SUBCKT ports in the order of its spec.tcl pins | W one step wider: `test_lvs.py::test_width_changed_fails[wider]`, `test_cell_cases.py::test_case[setro_dly2_1-w_plus.patch-lvs]`; narrower: `test_lvs.py::test_width_changed_fails[narrower]`, `test_cell_cases.py::test_case[setro_dly2_1-w_minus.patch-lvs]`; W at (420n for 0.42u): `test_cell_cases.py::test_case[setro_dly2_1-w_at.patch-lvs]`<br>L one step longer: `test_cell_cases.py::test_case[setro_dly2_1-l_plus.patch-lvs]`; shorter: `test_cell_cases.py::test_case[setro_dly2_1-l_minus.patch-lvs]`; L at (260n for 0.26u): `test_cell_cases.py::test_case[setro_dly2_1-l_at.patch-lvs]`<br>match at every limit: `test_lvs.py::test_our_cell_matches`, `test_lvs.py::test_kit_cell_matches`, `test_lvs.py::test_block_with_kit_cdl_matches`<br>pin name in the other case, layout side: `test_lvs.py::test_kit_pin_label_case_fails`, `test_cell_cases.py::test_case[setro_dly2_1-pin_a_lower.patch-lvs]`; schematic side: `test_lvs.py::test_kit_pin_schematic_case_fails`<br>.SUBCKT ports exchanged: `test_cell_cases.py::test_case[setro_dly2_1-ports_swapped.patch-lvs]`; a device fewer: `test_lvs.py::test_missing_device_fails`; one more: `test_lvs.py::test_extra_device_fails`<br>the routed block: `test_block.py::test_block_lvs`; its VDD cut: `test_block.py::test_block_lvs_cut_vdd_fails`<br>connectivity: `test_lvs.py::test_swapped_inputs_fail`, `test_lvs.py::test_pin_contact_deleted_fails`, `test_lvs.py::test_block_miswired_fails`, `test_cell_cases.py::test_case[setro_dly2_1-cut_n3.patch-lvs]` | one device of eight, W one step: `test_cell_cases.py::test_case[setro_dly2_1-w_plus.patch-lvs]`<br>one device (of eight) "match with warning", one device, one pin, one net or the circuit off in the cross-reference, all else an exact match and the log saying match: `test_lvs.py::test_recorded_one_item_off_fails`<br>one pin's label case: `test_lvs.py::test_our_cell_pin_label_case_fails`; one port missing, extra or renamed on the .SUBCKT line: `test_lvs.py::test_port_order_each_kind`<br>one circuit of a block (our cell's ports exchanged, the block's nets matching): `test_lvs.py::test_our_cell_ports_exchanged_in_block_fails`; one top pin of a block: `test_lvs.py::test_block_top_pin_case_fails`, `test_lvs.py::test_block_multi_input_cell` | device counts in both orders: layout more `test_lvs.py::test_extra_device_fails`, schematic more `test_lvs.py::test_missing_device_fails`<br>none other: the gate judges each pair for an exact match and counts for equality; it takes no least or greatest value | log missing, empty, cut before its end, without the compare section, saying no match; .lvsdb missing, empty, cut in half, garbled, without its cross-reference, cross-reference empty, without its device, pin or net pairs, one device pair left out: `test_lvs.py::test_recorded_broken_report_fails`<br>KLayout dying after clean reports: `test_lvs.py::test_klayout_crash_fails`, `test_lvs.py::test_recorded_clean_reports_after_a_crash_fails`; no reports: `test_lvs.py::test_no_reports_fails`<br>klayout missing from PATH: `test_lvs.py::test_no_klayout_on_path_fails`; no kit, CDL missing, CDL without the cell: `test_lvs.py::test_bad_input`; a spec that does not read: `test_lvs.py::test_port_order_unreadable_spec_fails` | `gate_bugs/LVS.patch` |
| ports | `checks/ports.py` | each view that carries an order lists the cell's spec.tcl pins in the order written (the Verilog model: its signal pins): the CDL's .SUBCKT, the LVS and parasitic netlists, the Verilog stub and model, the committed LEF and the LEF of views | two ports exchanged, in each view: `test_ports.py::test_one_view_off_fails`<br>a port renamed (other case): `test_ports.py::test_one_port_renamed_fails`; a port missing, extra or listed twice: `test_ports.py::test_one_view_one_port_off_fails`<br>at (every view in order): `test_ports.py::test_cell_ports_in_order` | one view of seven off, the other six in order: `test_ports.py::test_one_view_off_fails`<br>one port of one view: `test_ports.py::test_one_port_renamed_fails`, `test_ports.py::test_one_view_one_port_off_fails` | none: the gate compares whole lists for equality; it takes no least or greatest value | a view missing, not defining the cell, a .SUBCKT defined twice, an unknown cell: `test_ports.py::test_missing_or_garbled_view_fails`<br>a second definition in each view that states an order (the second with two ports exchanged): `test_ports.py::test_view_defined_twice_fails`<br>a view cut short (inside its port list, before its END or its .subckt): `test_ports.py::test_view_cut_short_fails`<br>the readers on continuation lines, parameters, comments, two definitions: `test_ports.py::test_readers`; a spec that does not read: `test_lvs.py::test_port_order_unreadable_spec_fails` | `gate_bugs/ports.patch` |
| frame | `checks/framecheck.py` | template.tcl (measured from the kit's 84 cells): prBoundary (0,0)-(n × 0.48, 3.78); Metal1 rails 0.44 at VSS y -0.22..0.22 and VDD y 3.56..4.00 over the width, also on Metal1.pin; tap Activ ptap y -0.15..0.15, ntap y 3.63..3.93 edge to edge; NWell y 1.75..4.17, 0.24 past each side; pSD y -0.18..0.18 and 1.76..3.60, 0.07 past each side; Activ, GatPoly, Metal1 nowhere past the sides, and inside the row 0.105, 0.09, 0.09 off them (half the kit deck's Act.b, Gat.b, M1.b) | each edge of each frame shape one grid step (0.005 um) short, or a rail one step wider on either edge, and each at its edge, on sg13g2_inv_1: `test_frame.py::test_frame_limit` (e.g. `test_frame.py::test_frame_limit[vss_rail_outer_out]`; at: `test_frame.py::test_frame_limit[as_drawn]`, `test_frame.py::test_frame_limit[nwell_larger]`)<br>side keep-off, each layer and side, one step closer and at: `test_frame.py::test_frame_limit[activ_left_past]`, `test_frame.py::test_frame_limit[activ_left_at]`; drawn past a side, a rail one step past it: `test_frame.py::test_frame_limit[metal1_outside_left]`, `test_frame.py::test_frame_limit[vss_rail_past_right]`<br>each of our cells damaged: `test_frame.py::test_damaged_frame_fails`; as built: `test_frame.py::test_frame_matches_template` | one edit to one item (one rail or rail pin of two, one tap strip, one NWell or pSD edge, one side, one layer of three), every other item clean: that one error alone, `test_frame.py::test_frame_limit` | the boundary's sides 3.84 and 3.78 in both orders (turned, 3.78 × 3.84, fails): `test_frame.py::test_frame_width_and_height[as_drawn]`, `test_frame.py::test_frame_width_and_height[turned]`<br>least and greatest x (left and right side): `test_frame.py::test_frame_limit[metal1_left_past]`, `test_frame.py::test_frame_limit[metal1_right_past]`; VSS and VDD bands exchanged: `test_frame.py::test_frame_upside_down` | no template.tcl, one without a key, no klayout module, wrong arguments: `test_frame.py::test_frame_broken_input`<br>empty, no cell, unknown cell, foreign layers (no prBoundary), not GDS, truncated GDS: `test_drc.py::test_gate_on_bad_layout[framecheck-truncated_gds]` and the other framecheck cases | `gate_bugs/frame.patch` |
| XOR | `checks/xor_kit.py` | no cell of the kit's sg13g2_stdcell (all 84) equal to ours as drawn or mirrored in X, Y or both: equal is an empty XOR, exact, of Activ, GatPoly and Metal1 with both moved to their prBoundary origin (layers from template.tcl) | a kit cell copied (XOR empty) as drawn, mirrored, turned, moved, with an extra Metal2 shape: `test_xor.py::test_kit_copy_fails`<br>one shape of one compared layer moved by one grid step (0.005 um), each layer, both directions: `test_xor.py::test_near_copy_not_equal`; our cells: `test_xor.py::test_our_cell_passes` | one kit cell of 84 equal, the first and the last in the gate's order: `test_xor.py::test_kit_copy_fails_ends[first]`, `test_xor.py::test_kit_copy_fails_ends[last]`; one in the middle: `test_xor.py::test_kit_copy_fails[as_is]`<br>one layer of three differing: `test_xor.py::test_near_copy_not_equal[activ_x+]`, `test_xor.py::test_near_copy_not_equal[gatpoly_y-]`; one orientation of four equal: `test_xor.py::test_kit_copy_fails[mirror_y]` | none: the verdict is equal or not for each kit cell and orientation; no value is judged, reported or written | no GDS, unknown cell, no kit: `test_xor.py::test_bad_input`; nothing on the compared layers, no prBoundary, another dbu, no klayout module, a template without the layers, wrong arguments: `test_xor.py::test_bad_input_more`<br>empty, no cell, foreign layers, not GDS, truncated GDS: `test_drc.py::test_gate_on_bad_layout[xor_kit-truncated_gds]` and the other xor_kit cases | `gate_bugs/xor.patch` |
| views | `tcl/views.tcl`, `tcl/magic/views.tcl` | five views (GDS, LEF, LVS and parasitic netlists, Verilog stub), each non-empty, from a .mag drawn for ihp-sg13g2 (its tech line and what Magic loaded)<br>the netlists' .subckt ports the spec.tcl pins; the stub's ports in the spec's order; -kit: ports equal the kit LEF's pins<br>the same .mag gives the same bytes; the netlists name their layout and its sha256<br>the output folder can be written, checked before Magic runs | tech nokit, ihp-sg13g2x (just past the name), no tech line: `test_views.py::test_views_refuses_other_technology`; inside Magic: `test_views.py::test_magic_script_refuses_other_technology`; at (ihp-sg13g2): `test_views.py::test_views_writes_every_view`<br>one byte of one view changed: `test_views.py::test_views_are_repeatable`; the layout's hash one digit off: `test_views.py::test_views_provenance`<br>stub order: `test_views.py::test_stub_ports_in_spec_order`, `test_views.py::test_stub_ports_follow_any_spec_order`; -kit pin renamed or extra: `test_views.py::test_views_kit_port_check` | one view of five lost or emptied while Magic writes the others: `test_views.py::test_views_magic_fault_fails`<br>one kit pin renamed, one extra: `test_views.py::test_views_kit_port_check` | none: views writes files and compares names; it takes no least or greatest value (the stub's order given in three unequal orders: `test_views.py::test_stub_ports_follow_any_spec_order`) | unknown cell or option, layout missing, no arguments, output under a file: `test_views.py::test_views_bad_input_loses_nothing`; output folder that cannot be made (a link to nothing, a name too long, under a folder refusing writes): `test_views.py::test_views_outdir_cannot_be_made`, `test_views.py::test_writable_tries_the_folder`<br>no kit: `test_views.py::test_views_nokit`; Magic missing from PATH: `test_views.py::test_views_without_magic_fails`; Magic stopping before its end: `test_views.py::test_views_magic_fault_fails`; -kit bad input: `test_views.py::test_views_kit_bad_input` | `gate_bugs/views.patch` |
| LEF | `checks/lefcheck.py` | pin shapes on their net's Metal1 and covering its Metal1.pin shapes, exactly (database units); OBS the other Metal1, exactly<br>ANTENNAGATEAREA and ANTENNADIFFAREA equal to the GDS's within 10e-6 um2 (above Magic's 6-decimal rounding, below the 12.5e-6 um2 of the smallest change on the 0.005 um grid)<br>SIZE equal to the prBoundary (one rectangle from 0,0) on the template.tcl site (0.48 x 3.78 um); ORIGIN 0 0; FOREIGN CELL (0 0 N); CLASS CORE, SITE and SYMMETRY as template.tcl<br>every spec.tcl pin with its DIRECTION and USE, no other | input pin moved 0.01, grown and shrunk one 0.005 step, each side: `test_lefcheck.py::test_input_pin_rect_just_off_fails`; at: `test_lefcheck.py::test_committed_lef_passes`<br>antenna just over and under the tolerance: `test_lefcheck.py::test_antenna_area_off_fails`; just inside each side: `test_lefcheck.py::test_antenna_area_within_tolerance_passes`; where the GDS has none: `test_lefcheck.py::test_antenna_area_where_the_gds_has_none`<br>SIZE one step each side of each figure: `test_lefcheck.py::test_size_one_step_off_fails`; at: `test_lefcheck.py::test_size_at_the_boundary_passes`<br>ORIGIN one step on each axis: `test_lefcheck.py::test_origin_moved_fails`; FOREIGN offset one step: `test_lefcheck.py::test_foreign_damaged_fails`; OBS grown one step each side: `test_lefcheck.py::test_obs_grown_one_step_fails`; prBoundary moved one step: `test_lefcheck.py::test_gds_edit_fails` | each pin alone one step off, only it named: `test_lefcheck.py::test_each_pin_alone_one_step_off_fails`<br>one OBS rectangle removed: `test_lefcheck.py::test_each_obs_rect_removed_fails`; one supply pin without its rail: `test_lefcheck.py::test_rail_pin_without_rail_fails`; one pin removed, one extra: `test_lefcheck.py::test_lef_edit_fails` | SIZE's two figures exchanged: `test_lefcheck.py::test_size_figures_exchanged_fails`; the prBoundary's extent moved (a second rectangle, one step wider): `test_lefcheck.py::test_boundary_extent_fails`<br>a RECT's corners in either order, in place and one step off: `test_lefcheck.py::test_rect_corners_in_either_order`; antenna figure above and below the GDS area: `test_lefcheck.py::test_antenna_area_off_fails` | empty GDS, no such cell, another kit's layers, no Metal1, not a layout, LEF without MACRO, of another cell, empty, truncated, cut before END, a non-number, binary, spec missing, LEF missing: `test_lefcheck.py::test_bad_input_one_line_no_traceback`<br>klayout module missing: `test_lefcheck.py::test_no_klayout_module_fails`; GDS cut in half: `test_lefcheck.py::test_truncated_gds_fails` | `gate_bugs/LEF.patch` |
| function | `tests/bench/function.py` (gate, tel_decode, end_compare, run_spice; ngspice on the parasitic netlist against the Verilog model in iverilog) | outputs as the cell's spec.tcl gives them (function, tel pairs, state), at typ and slow of tcl/common.tcl; stated in tests/bench/function.py: a sample is 1 above 80 % and 0 below 20 % of VDD, else x (never equal); a TEL datum needs its output rails TEL_MIN_GAP = 50 ps apart; a state model defined by cycle 1; decoder precharge skews TEL_DEC_SKEWS 85 and 450 ps; project.tcl fault.xor2_outputs_swapped | rails 50 ps apart decode, 49 ps undecided, each sign: `test_function.py::test_decode_min_gap`; smallest passing clock gap, 1 ps less fails: `test_function.py::test_encoder_min_gap_edges`; decoder at TEL_MIN_GAP + 1: `test_function.py::test_decoder_narrow_gap_passes`; 80 % and 20 % bands just past and inside: `test_function.py::test_level_bands`; model defined at cycle 0 or 1 passes, at cycle 2 fails: `test_function.py::test_model_defined_by_first_cycle`; skew 0 and past the cycle refused: `test_function.py::test_decoder_precharge_cycles`; precharge order at 85 ps (holds) and 450 ps (turns): `test_function.py::test_decoder_precharge_order_model_fails` | one output rail (either of the pair) of one cycle at one corner (typ or slow), each term (pre, mid, post level, decoded datum, output changes), the rest right: fails naming only that cycle: `test_function.py::test_one_item_fails`; single-rail: one bit of 20 at typ only and at slow only: `test_function.py::test_one_item_fails`; the harness undamaged passes: `test_function.py::test_fake_gate_undamaged_passes`; simulated: one output pair swapped, one rail inverted: `test_function.py::test_tel_broken_model_fails`, `test_function.py::test_end_broken_model_fails` | output gap min and max on unequal gaps in both orders (and a negative one): `test_function.py::test_gap_min_max_order`; a TEL cell's summary with the unequal gap early or late: `test_function.py::test_tel_gap_min_max_order` | ngspice or iverilog missing from PATH: exit 2, "not found": `test_function.py::test_tool_missing_fails`; waveform stopped at half, one step short, empty, without an output's vector: `test_function.py::test_short_waveform_fails`; model cut before endmodule: `test_function.py::test_garbled_model_fails`; no model, unknown cell, unknown corner, nokit: `test_function.py::test_cli_exit_codes` | `gate_bugs/function.patch` |
| char regeneration | `tcl/char.tcl` (`tclsh setro.tcl char CELL -corner C -temp T`), `checks/libcompare.py` | every Liberty value within 1 % of the committed file's, time values also within 0.5 ps, timing checks within 1 ps, other numbers equal to 1e-9, words equal (checks/libcompare.py; 1 % (0.5 ps) in project.tcl make_corners); table indices, max_transition, max_capacitance and min_capacitance the grid's (lib/grid.tcl); arcs and whens by the rule from each spec.tcl | each kind (delay and transition each side of the 0.5 ps floor, timing check each side of 1 ps, power, leakage, capacitance, each end of both ranges, pin limits, exact numbers) moved alone to +-1.05 limits fails, +-0.95 passes: `test_char.py::test_compare_limits_each_kind`; committed typ at +-1.1 % fails, +-0.9 % passes: `test_char.py::test_compare_cases`; 0.5 ps floor +-0.6 fails, +-0.4 passes: `test_char.py::test_compare_time_floor`; fresh char inside the limits: `test_char.py::test_regenerate` | one value of one table of one cell (the second cell of two too) moved: the only miss, naming it: `test_char.py::test_compare_limits_each_kind`; one value in the whole typ library: `test_char.py::test_compare_cases`; one arc, one when, one leakage state of one cell: `test_char.py::test_compare_arc_structure`; one cell regenerated into a library of others, the others kept: `test_char.py::test_regenerate` | a range with min and max changed places fails, the reference in either order: `test_char.py::test_compare_range_min_max_places`; char writes (least, greatest) from unequal capacitances given rising and falling, max_transition and max_capacitance the grid's greatest, min_capacitance its least, cell_leakage_power the mean of unequal state leakages: `test_char.py::test_char_writes_ranges_min_max`; a grid listed largest first refused: `test_char.py::test_char_refuses_grid_out_of_order`; libcompare's worst difference: none: libcompare judges and prints every value, it reports no worst | missing, empty, cut off, an unparsed line, text after the library, a library without a cell, as new and as reference: exit 2: `test_char.py::test_compare_broken_input`; --cell the files lack: exit 2; a table or a pin missing: a miss: `test_char.py::test_compare_missing_part`; ngspice missing from PATH, a run with no measurement, ended by "Timestep too small", aborted: error, nothing written: `test_char.py::test_char_broken_simulator`; bad arguments, unreadable or CDL netlist, -hints missing: `test_char.py::test_bad_arguments`; nokit: `test_char.py::test_nokit`; netlist of another layout: `test_char.py::test_char_refuses_foreign_netlist_for_committed_liberty` | `gate_bugs/char_regeneration.patch` |
| independent bench | `tests/bench/indep.py` (`compare()`: check_tables, check_pin_caps, check_constraints, check_leakage, check_limits, check_arcs, check_function, check_state, check_area; its ngspice benches on the parasitic netlist), `tests/bench/liberty.py` | the bench's own tolerances (its header, "Tolerances"), each \|lib - sim\| <= max(rel x \|sim\|, floor) at every point of the corner's sample (typ every point, slow both diagonals): delay 0.2 % / 0.5 ps, transition 0.5 % / 1 ps, internal power 0.5 % / 5e-4 x C_load x VDD², capacitance, rise/fall_capacitance and the ranges' min and max 1 %, leakage (each state, the mean) 0.5 %, timing checks 5 % / 2 ps; rise and fall at least 2 limits apart somewhere (swap); other outputs within 10 % VDD of still; exact (1e-6) against lib/grid.tcl: template and table indices, max/min_capacitance, max_transition, default_max_*; area against the prBoundary within 1e-6 um²; arcs, when/sdf_cond, timing_sense, function, statetable exact against the model and spec.tcl (constraints, state) | made-up cell, each entry type at the floor and at the relative bound, typ and slow: sim +-1.03 x limit fails, +-0.97 x passes: `test_indep.py::test_one_entry_at_its_limit`; grid limits at the other end: `test_indep.py::test_grid_limits_least_and_greatest`; real cells (a fresh measurement): `test_indep.py::test_limit_edges`, `test_indep.py::test_exact_edges`; swap 1.9 limits past, 2.1 inside: `test_indep.py::test_swap_margin`; quiet outputs and a constrained pin's run 1.03 past, 0.97 inside: `test_indep.py::test_quiet_outputs`, `test_indep.py::test_constrained_pin_quiet`; a timing check's try: `test_indep.py::test_constraint_try_definition` | one entry of one arc (B->Y) or one pin, state or timing check off, every other right, just past: exactly its own line fails, per type (cell_rise, cell_fall, rise/fall_transition, rise/fall_power, rise/fall_constraint, capacitance, rise/fall_capacitance, both ends of both ranges, one leakage_power state, cell_leakage_power): `test_indep.py::test_one_entry_at_its_limit`; one grid limit: `test_indep.py::test_grid_limits_least_and_greatest`; real cells, one entry on or off the sample: `test_indep.py::test_damaged_liberty_fails`, `test_indep.py::test_off_sample_entry`; a hold check alone: none: the made-up AND has no output a hold_falling check moves, the real cells' holds are `test_indep.py::test_limit_edges` (largest and smallest \|value\| of all checks) | capacitance ranges (min, max) on unequal samples in both orders, (max, min) fails: `test_indep.py::test_capacitance_range_min_max[as_made]`, `test_indep.py::test_capacitance_range_min_max[reversed]`; swap decided at the largest rise/fall separation, both orders: `test_indep.py::test_swap_judged_where_rise_and_fall_differ_most`; the worst error of limit the sign-off records (0.3, 0.9, 0.6 in both orders gives 0.9): `test_indep.py::test_worst_of_limit`; max_capacitance, min_capacitance, max_transition the grid's greatest/least: `test_indep.py::test_grid_limits_least_and_greatest`; leakage mean and states: `test_indep.py::test_one_entry_at_its_limit` | Liberty missing, empty, cut, torn, a table short of a row, without cell_leakage_power (refused); without leakage_power groups, an arc's internal_power or timing group (a failing line): `test_indep.py::test_liberty_broken`; measurement missing, garbled, cut, without arcs, of another corner: `test_indep.py::test_measurement_broken`; a DC log line cut short: `test_indep.py::test_dc_run_unparsed_line`; an output never settling ends by RETRIES: `test_indep.py::test_run_ends_by_its_count`; ngspice missing from PATH: `test_indep.py::test_ngspice_missing_from_path`; command line (missing files, grid, model, GDS, spec, unknown corner or cell): `test_indep.py::test_cli_bad_input`, `test_indep.py::test_cli_nokit`; an arc or timing check not simulated: `test_indep.py::test_arc_not_simulated`, `test_indep.py::test_constraint_not_simulated`; GDS without prBoundary: `test_indep.py::test_gds_without_boundary` | `gate_bugs/indep_range_min_is_max.patch` |
| corners | `tests/test_corners.py` (file_set_problems, header_problems, indep.check_limits, judge, judge_power) on the files of `make corners` | one file per corner x temperature of tcl/common.tcl (typ 1.20 V, slow 1.08 V, fast 1.32 V; -40, 27, 125, 150 C), each with every cell under cells/; library and operating_conditions voltage and temperature and each cell's note those of the name (to 1e-6); templates, indices and pin limits lib/grid.tcl's (to 1e-6); one timing point per file within 1 % or 0.5 ps, whichever is looser, of the independent bench (project.tcl make_corners); one internal energy within the bench's 0.5 % or its power floor (tests/bench/indep.py TOL, POWER_FLOOR) | nom_temperature, operating_conditions voltage, default_max_capacitance, the timing entry and the power entry each at +-1.05 limits fails, +-0.95 passes: `test_corners.py::test_one_file_of_twelve_off`; the 0.5 ps floor (20 ps) and the 1 % (200 ps) each side: `test_corners.py::test_spot_limit_looser_of_two`; header far off, same numbers in other digits pass: `test_corners.py::test_corner_header_damaged`; grid index 2 % off, max_capacitance halved: `test_corners.py::test_corner_limits_damaged`; simulated point halved, +-1.03 fails, +-0.97 passes: `test_corners.py::test_corner_spot_damaged`, `test_corners.py::test_corner_power_damaged`; the old fast 150 C file: `test_corners.py::test_corner_power_leakage_twice` | one file of 12 (the last up, a middle one down) just past in header temperature, voltage, grid limits, timing point or power point, the other 11 as committed: only it fails; just inside all 12 pass; over every file the per-file tests are parametrized on: `test_corners.py::test_one_file_of_twelve_off`; one file missing, one extra, one cell missing from one file: `test_corners.py::test_corner_files_damaged` | max_capacitance and max_transition set to the grid's least entry, min_capacitance to its greatest: caught; a grid listed largest first refused: `test_corners.py::test_corner_limits_min_max_places`; the spot limit the greater of 1 % and 0.5 ps: `test_corners.py::test_spot_limit_looser_of_two` | one file cut off, emptied, with an unparsed line, or without the part each check reads (every cell, operating_conditions, default_max_capacitance, the pick's table): each check fails with a message: `test_corners.py::test_corner_broken_file`; a file missing: `test_corners.py::test_corner_files_damaged`; the old file absent from git history fails: `test_corners.py::test_corner_power_leakage_twice` | `gate_bugs/corners.patch` |
| report | `scripts/report.py` (its bench, render(), teval_loss(), arc_ratio(), rail_match(), delay_per_area(), parse()); its checks in `tests/test_report.py` (stale(), consistency(), against_liberty(), kit_liberty_misses()) | against a fresh run of its bench: a simulated figure 1 %, at least 0.5 ps for a time (not for a ratio column), a figure read (area, the kit Liberty column, our timing checks) exact as printed; derived rows against the rows they come from: ours / X 0.0015 + 0.1 %, the arc delay ratio (the largest ours / kit over arcs and edges) the same, delay per area 0.002, t_eval loss (the largest \|200 ps - gap\| over data) and the rail delay match 0.011 ps; ours against our Liberty's first point: delay 2 % / 2 ps, slew 5 % / 2 ps, single-rail energy and leakage 10 %; the kit Liberty column its first point within 0.005. The spec.tcl goals on these figures (teval_loss_typ_ps, arc_delay_vs_kit, delay_per_area_vs_kit, rail_delay_match_typ_ps) are judged by the unmet list | currency, each kind (0.5 ps floor, 1 %, ratio column 1 %, exact) +-1.03 x past fails, +-0.97 x passes: `test_report.py::test_stale_at_its_tolerance`; rows check (ratio column, arc delay ratio, t_eval loss, delay per area): `test_report.py::test_rows_agree_at_their_tolerance`; Liberty check (delay at its 2 ps floor and at 2 %, slew 5 %, energy 10 %, leakage mean 10 %): `test_report.py::test_liberty_check_at_its_tolerance`; against a fresh run, 0.5 % inside: `test_report.py::test_within_tolerance_passes`; past (+3 %, +1.5 %, x0.985, +0.1 %): `test_report.py::test_damaged_report_fails` | one row off, every other right: exactly one miss: `test_report.py::test_stale_at_its_tolerance`, `test_report.py::test_rows_agree_at_their_tolerance`, `test_report.py::test_liberty_check_at_its_tolerance`; one row or column damaged against a fresh run: `test_report.py::test_damaged_report_fails` | t_eval loss (gaps both sides of 200 ps), arc delay ratio (an edge the kit lacks left out), rail delay match, unequal inputs in both orders: `test_report.py::test_worst_figures[as_made]`, `test_report.py::test_worst_figures[reversed]`; the rows check refuses the best arc's ratio and the best datum's loss for the worst: `test_report.py::test_rows_check_wants_the_worst`; every committed report's maxima against its rows: `test_report.py::test_report_rows_agree` | a report without its table, cut within a row, a number garbled, a cell left out (ReportError), cut after its typ rows or of no rows (rows check fails): `test_report.py::test_report_broken`; ngspice missing from PATH: `test_report.py::test_report_bench_ngspice_missing`; a run stopped by its time step, printing none of our figures, or garbled: `test_report.py::test_report_bench_run_broken`; extracted kit cells missing, unextracted, of another layout, a hash one digit off, nokit, an unknown cell: `test_report.py::test_report_without_extracted_kit_cell`, `test_report.py::test_report_refuses_unextracted_kit_cell`, `test_report.py::test_report_refuses_other_layout`, `test_report.py::test_report_refuses_hash_one_digit_off`, `test_report.py::test_report_nokit`, `test_report.py::test_report_unknown_cell` | `gate_bugs/report_arc_ratio_best.patch` |
| leak | `tcl/leak.tcl` (measure, readraw, ngspice, argument checks), `tests/bench/leak_indep.py`; the goals judged by `checks/unmet.py` leak_figure | leak_ned_pct max 1.0 and leak_nsd_pct max 0.4 (the TEL gates' spec.tcl goals, on the largest NED and NSD over MF 1 to 4, the unmet list); the function's output rail rises first in every cycle and both rails before precharge (the TEL protocol: MISSION, The TEL scheme; tcl/leak.tcl measure); MF each above 0 and at most 100, t_eval above 0 and below 1000 ps (tcl/leak.tcl arguments); printed figures equal the raw file's to their rounding (E 0.0002 fJ, NED and NSD 0.002 %), E within 0.5 % of the independent bench (tests/test_leak.py) | NED and NSD 0.001 % past their goals: `test_leak.py::test_goal_one_mf[just_past-1]`; at them: `test_leak.py::test_goal_one_mf[at-1]`<br>late rail 0.1 ps before the function's rail: `test_leak.py::test_measure_rail_order[late_first_0.1ps-9]`; 0.1 ps after: `test_leak.py::test_measure_rail_order[late_after_0.1ps-9]`<br>MF 0, below 0, above 100, t_eval 0, below 0, 1000 ps: `test_leak.py::test_bad_input[mf_zero]`, `test_leak.py::test_bad_input[mf_negative]`, `test_leak.py::test_bad_input[mf_over_100]`, `test_leak.py::test_bad_input[teval_zero]`, `test_leak.py::test_bad_input[teval_negative]`, `test_leak.py::test_bad_input[teval_1000]`; inside (MF 1 to 4): `test_leak.py::test_recompute`<br>one cycle's current doubled in the raw: `test_leak.py::test_doubled_current_fails`; as simulated: `test_leak.py::test_recompute`; against the independent bench: `test_leak.py::test_independent_bench` | one MF of four past NED and NSD, each MF in turn: `test_leak.py::test_goal_one_mf[just_past-1]`, `test_leak.py::test_goal_one_mf[just_past-2]`, `test_leak.py::test_goal_one_mf[just_past-3]`, `test_leak.py::test_goal_one_mf[just_past-4]`; at: `test_leak.py::test_goal_one_mf[at-3]`<br>one cycle of 16 out of rail order (first, middle, last): `test_leak.py::test_measure_rail_order[late_first_0.1ps-1]`, `test_leak.py::test_measure_rail_order[late_first_0.1ps-9]`, `test_leak.py::test_measure_rail_order[late_first_0.1ps-16]`; one cycle's late rail never rising: `test_leak.py::test_measure_broken_raw[no late rail]`<br>one cycle's current of one copy doubled: `test_leak.py::test_doubled_current_fails` | E max and min, NED, NSD on rising and falling energies: `test_leak.py::test_measure_ned_nsd[rising]`, `test_leak.py::test_measure_ned_nsd[falling]`<br>rail skew (max) and output rail gap (min): `test_leak.py::test_measure_skew_gap[rising]`, `test_leak.py::test_measure_skew_gap[falling]`<br>the largest NED and NSD over MF wherever it lies: `test_leak.py::test_goal_one_mf[just_past-1]`, `test_leak.py::test_goal_one_mf[just_past-4]` | raw cut short, no raw, empty (leak's reader and the recomputation's): `test_leak.py::test_readraw_broken[truncated]`, `test_leak.py::test_readraw_broken[not a raw file]`, `test_leak.py::test_readraw_broken[empty]`<br>raw ending before the last cycle, a vector missing: `test_leak.py::test_measure_broken_raw[ends early]`, `test_leak.py::test_measure_broken_raw[a vector missing]`<br>ngspice missing from PATH, Timestep too small, aborted: `test_leak.py::test_ngspice_broken[ngspice missing]`, `test_leak.py::test_ngspice_broken[timestep too small]`, `test_leak.py::test_ngspice_broken[aborted]`<br>no views (fresh clone), -views no folder: `test_leak.py::test_fresh_clone_names_views_command`; bad arguments, no TEL pairs: `test_leak.py::test_bad_input[unknown_cell]`; no kit: `test_leak.py::test_nokit` | `gate_bugs/leak.patch` |
| margin | `checks/margin.py` (verdict, well_formed, from_json, worst, resolution, chain_deck, read_wave, ngspice) | margin = min rail gap at the decoder - its resolution above 0, Q right and rails settled in every cycle, t_eval measured, at each of 12 corner x temperature conditions (MISSION, Planted faults: the margin check; checks/margin.py); Q and rails within 10 % of VDD (margin.py SETTLED); resolution by 7 halvings of [0, 64] ps (margin.py RES_STEPS, RES_TOP); resolution_slow_125C_ps max 20 (cells/setro_tel2s_1/spec.tcl, the unmet list) | margin -0.1 ps at slow 150 C: `test_margin.py::test_made_up_margin_limit[short_0.1ps]`; 0: `test_margin.py::test_made_up_margin_limit[at_0]`; +0.1 ps: `test_margin.py::test_made_up_margin_limit[over_0.1ps]`<br>the simulated path, resolution 0.1 ps above, at and below the min gap: `test_margin.py::test_condition_judges_its_rows[rising]`; on the simulated chain: `test_margin.py::test_resolution_at_the_worst_gap[just_above]`, `test_margin.py::test_resolution_at_the_worst_gap[equal]`, `test_margin.py::test_resolution_at_the_worst_gap[just_below]`<br>decoder rails crossed (Q wrong): `test_margin.py::test_decoder_rails_crossed_fails`<br>resolution goal 20.01 ps: `test_margin.py::test_resolution_goal[just_past]`; 20.00 ps: `test_margin.py::test_resolution_goal[at]` | each of the 12 conditions alone 0.1 ps short: `test_margin.py::test_made_up_one_condition_short[slow_150]`, `test_margin.py::test_made_up_one_condition_short[fast_m40]` (and the other 10)<br>each term at slow 150 C alone (one cycle): Q wrong at evaluation, after precharge, crossed away, rails not low, not high, rail order, no late rail, decoder unresolved, no t_eval: `test_margin.py::test_made_up_one_term[q_wrong_at_eval]`, `test_margin.py::test_made_up_one_term[q_wrong_after_precharge]`, `test_margin.py::test_made_up_one_term[q_crossed_away]`, `test_margin.py::test_made_up_one_term[rails_not_low_in_precharge]`, `test_margin.py::test_made_up_one_term[rails_not_high_in_evaluation]`, `test_margin.py::test_made_up_one_term[rail_order_wrong]`, `test_margin.py::test_made_up_one_term[no_late_rail]`, `test_margin.py::test_made_up_one_term[decoder_unresolved]`, `test_margin.py::test_made_up_one_term[no_t_eval]`, one cycle without t_eval (the others measured): `test_margin.py::test_made_up_one_term[no_t_eval_one_cycle]`<br>resolution goal read from its own condition's row, the others past it: `test_margin.py::test_resolution_goal[at]` | worst margin, worst first and last: `test_margin.py::test_worst_margin[worst_first]`, `test_margin.py::test_worst_margin[worst_last]`<br>min rail gap of unequal gaps, rising and falling (--from-json and simulated path): `test_margin.py::test_made_up_min_gap[rising]`, `test_margin.py::test_made_up_min_gap[falling]`, `test_margin.py::test_condition_judges_its_rows[falling]`<br>resolution the passing end of the bracket: `test_margin.py::test_resolution_bisection[10.3]`, `test_margin.py::test_resolution_bisection[63.9]` | ngspice missing from PATH, Timestep too small, a partial or empty wave, a probe missing: `test_margin.py::test_simulator_broken[ngspice missing]`, `test_margin.py::test_simulator_broken[timestep too small]`, `test_margin.py::test_simulator_broken[partial wave]`, `test_margin.py::test_simulator_broken[empty wave]`, `test_margin.py::test_simulator_broken[a probe missing]`<br>resolution search ending by its count unresolved: `test_margin.py::test_resolution_unresolved[80.0]`<br>--from-json missing, twice, garbled, not its rows', a cycle left out, another netlist, not asked: `test_margin.py::test_from_json_bad_input[a garbled file]`; flags not its levels': `test_margin.py::test_made_up_flags_not_the_levels`<br>bad options, no kit, a chain without a dependence: `test_margin.py::test_bad_input[nokit]`; a stale report: `test_margin.py::test_damaged_report_fails[a row left out]` | `gate_bugs/margin.patch` |
| temperature | `checks/temperature.py` (gate, judge, build_table, collect, gate_figures, parse_chain_report, stale, run_leak) | margin = t_eval - max(the TEL gates' rail skew at MF 4, the chain's skew) above 0 at typ and slow, -40, 27, 125 and 150 C (MISSION, Temperature proof; project.tcl item temperature_proof); t_eval within 5 % of the committed Liberty's cell_rise (tests/test_temperature.py); the committed report within 0.5 ps of a fresh run (temperature.py TOL) | margin 0, -0.1 ps, +0.1 ps by the chain's skew: `test_temperature.py::test_margin_gate[margin_0]`, `test_temperature.py::test_margin_gate[margin_m0.1]`, `test_temperature.py::test_margin_gate[margin_p0.1]`; by a gate's skew: `test_temperature.py::test_margin_gate[gate_margin_0]`, `test_temperature.py::test_margin_gate[gate_margin_m0.1]`, `test_temperature.py::test_margin_gate[gate_margin_p0.1]`<br>Liberty agreement 5.1 % and 4.9 %: `test_temperature.py::test_liberty_agreement_limit[1.051-False]`, `test_temperature.py::test_liberty_agreement_limit[1.049-True]`<br>report 0.6 ps stale, 0.4 ps current: `test_temperature.py::test_stale_limit[0.6-False]`, `test_temperature.py::test_stale_limit[0.4-True]` | each of 8 conditions alone 0.1 ps short and 0.1 ps clear: `test_temperature.py::test_one_condition_near_the_limit[short_0.1ps-slow_150]`, `test_temperature.py::test_one_condition_near_the_limit[over_0.1ps-slow_150]` (and the other 7 each)<br>each term at slow 150 C alone: t_eval missing or 0, the gates' skew, one gate's skew, the chain's skew missing, two rows, a row of no condition: `test_temperature.py::test_one_term_one_condition[t_eval]`, `test_temperature.py::test_one_term_one_condition[t_eval zero]`, `test_temperature.py::test_one_term_one_condition[gate skew]`, `test_temperature.py::test_one_term_one_condition[one cell's skew]`, `test_temperature.py::test_one_term_one_condition[chain skew]`, `test_temperature.py::test_one_term_one_condition[two rows]`, `test_temperature.py::test_one_term_one_condition[not a condition]`<br>one chain report row damaged or removed: `test_temperature.py::test_damaged_chain_report[skew above t_eval]`, `test_temperature.py::test_damaged_chain_report[row removed]`; one of 16 leak runs failing: `test_temperature.py::test_main_verdicts[leak fails]` | largest skew, the gates' or the chain's larger: `test_temperature.py::test_largest_skew[gate_larger]`, `test_temperature.py::test_largest_skew[chain_larger]`<br>worst gate (max skew) and t_eval (min over the gates' runs): `test_temperature.py::test_worst_gate_and_t_eval[first_larger]`, `test_temperature.py::test_worst_gate_and_t_eval[second_larger]`<br>datum of a gate's largest skew: `test_temperature.py::test_gate_figures_datum_of_largest[first_larger]`, `test_temperature.py::test_gate_figures_datum_of_largest[last_larger]`<br>worst margin: `test_temperature.py::test_worst_condition[worst_first]`, `test_temperature.py::test_worst_condition[worst_last]` | chain report cut in a row, without its table, a garbled figure, empty: `test_temperature.py::test_chain_report_broken[truncated row]`, `test_temperature.py::test_chain_report_broken[no table]`, `test_temperature.py::test_chain_report_broken[garbled figure]`, `test_temperature.py::test_chain_report_broken[empty]`; no chain report: `test_temperature.py::test_bad_input[no chain report]`<br>committed report cut or without its gate table: `test_temperature.py::test_committed_report_broken[truncated]`, `test_temperature.py::test_committed_report_broken[no gate table]`<br>tclsh missing from PATH: `test_temperature.py::test_tclsh_missing`; a leak run failing: `test_temperature.py::test_main_verdicts[leak fails]`<br>leak JSON missing, twice, garbled, not a gate, not a condition, with a reference, no skew: `test_temperature.py::test_leak_json[a garbled file]`, `test_temperature.py::test_leak_json[no skew]`; no kit, bad options: `test_temperature.py::test_bad_input[nokit]` | `gate_bugs/temperature.patch` |
| block spec | `checks/block_spec.py`, block/query.tcl | block/spec.tcl: clock name `clk`, port `clk`, period 5.0 ns; input_delay and output_delay 1.0 ns; derate early 0.95, late 1.05; max_transition 1.0 ns; max_capacitance 0.18 pF; threads 2; per corner (typ, slow) the kit's and our Liberty, RC file, OpenRCX rules and model; each number within 0.1 % relative (block/spec.tcl's header; REL_TOL), names exact; the SDC's exceptions exactly the TEL path's (block/gen_block.py tel_sdc) and no SDC line the gate does not read | the flow's number 1.1 tolerances above and below (fail), 0.9 above and below and at (pass): `test_block_spec.py::test_compare_number_edges`<br>the spec's number moved the same ways: `test_block_spec.py::test_compare_spec_value_edges`<br>derates measured 1.1 tolerances off through the whole gate (fail): `test_block_spec.py::test_gate_fake_openroad_derates[late_past]`, `test_block_spec.py::test_gate_fake_openroad_derates[early_past]`<br>on the flow's results, the spec +0.2 % and -0.2 % (fail): `test_block_spec.py::test_spec_damaged_fails`; +0.05 % (pass): `test_block_spec.py::test_spec_just_inside_tolerance_passes`; names, corner pairs, threads: `test_block_spec.py::test_spec_damaged_fails`; an exception more or less: `test_block_spec.py::test_flow_exceptions_damaged_fails` | one stage's RC file or Liberty at one corner, a corner missing from one stage, one cell's measured derate at one corner, one stage's threads, one port's input delay, all else matching: `test_block_spec.py::test_compare_one_item_off`<br>on the flow's logs, one stage's threads: `test_block_spec.py::test_flow_threads_damaged_fails` | early (the smaller) and late (the larger) derate exchanged in the SDC, the measured derates or the spec: `test_block_spec.py::test_compare_derates_swapped`<br>the max and min paths' measured derates exchanged through the whole gate: `test_block_spec.py::test_gate_fake_openroad_derates[swapped]` | SDC with a line not read, a garbled number, a section cut off, empty: `test_block_spec.py::test_sdc_line_not_read_fails`<br>openroad's query with an unreadable or unknown fact, without its end, a report not written: `test_block_spec.py::test_gate_fake_openroad_broken`<br>tclsh or openroad missing from PATH: `test_block_spec.py::test_tool_missing`<br>spec without a key, no kit: `test_block_spec.py::test_bad_spec_and_nokit`<br>none: the gate has no run that ends by a count; a query that does not say its end fails (no_done above) | `gate_bugs/block_spec_derate_tolerance.patch` |
| block STA | `checks/block_sta.py`, block/sta.tcl | setup and hold slack >= 0 (OpenSTA's word and number) on the worst path through each output pin of each of our cells at each corner of block/spec.tcl (typ, slow), with its period 5.0 ns, input and output delay 1.0 ns and derates 0.95 and 1.05; worst pin's slew <= max_transition 1.0 ns and capacitance <= max_capacitance 0.18 pF (block/spec.tcl); the encoders' non-sequential setup and hold (their spec.tcl constraints) against our Liberty's largest table entry, the held pin launched on the falling edge; no error, no warning on our Liberty or cells | setup and hold slack -0.001 ns (fail), 0.000 (pass), -0.000 VIOLATED and -0.001 said MET (fail): `test_block.py::test_sta_judge_slack_edges`<br>on the flow's results, the period with the worst slack 20 ps short (fail) and 20 ps to spare (pass): `test_block.py::test_block_sta_period_edges`<br>slew and capacitance 0.0001 over the limit (fail), at it (pass), over it said MET (fail): `test_block.py::test_sta_limits_edges`; on the flow, 0.002 over and under: `test_block.py::test_block_sta_limit_edges`<br>the encoders' checks 1 ps past (fail), at no slack (pass), 1 ps inside (pass): `test_block.py::test_sta_held_check_edges`; on the flow, 2 ps each side: `test_block.py::test_block_sta_held_check_edges`; launched on the rising edge: `test_block.py::test_block_sta_held_pin_on_rising_edge_fails` | only one corner's setup or hold path 1 ps short, every other path met, through the whole gate (stand-in sta): `test_block.py::test_sta_gate_one_corner_misses`<br>only one of the two encoders past its check: `test_block.py::test_sta_held_check_edges[non_seq_setup_rising-past]`, `test_block.py::test_sta_held_check_edges[non_seq_hold_falling-past]`<br>only the slew or only the capacitance section over: `test_block.py::test_sta_limits_edges`<br>one cell's Liberty damaged: `test_block.py::test_block_sta_damaged_liberty` | the check's largest table entry, placed first or last: `test_block.py::test_sta_held_check_takes_the_largest_entry`<br>a held pin's window from its earliest to its latest change, the extreme on rise or on fall: `test_block.py::test_sta_held_window_ends_either_edge`<br>two pins in a limit section, the one over first or last: `test_block.py::test_sta_limits_two_pins_either_order` | path report empty, cut short, without its min path, a path twice, no paths, another corner, not through the cell, slack unreadable: `test_block.py::test_sta_judge_broken_report`; no report: `test_block.py::test_sta_judge_no_report`<br>limit report missing, without a section, garbled, empty: `test_block.py::test_sta_limits_broken`<br>arrival windows missing, empty, garbled, two launches, on the wrong edge, no timing group: `test_block.py::test_sta_held_broken`<br>sta without its end, an error or a warning on our cell said, a corner's or the limit report not written: `test_block.py::test_sta_gate_broken_run`<br>tclsh or sta missing from PATH: `test_block.py::test_block_sta_tool_missing`<br>none: the gate has no run that ends by a count; sta must say its end (no_end above) | `gate_bugs/block_sta_first_corner.patch` |
| block gate-level | `checks/block_gls.py` | block/spec.tcl's clock period (a whole even count of ps), input_delay and output_delay (each inside the clock's high half) set the vectors; at each corner (typ, slow) the routed q equal to the RTL's in every sampled cycle; the RTL's q the chain's expected Q for every datum; every ordered pair of data applied and come out; every instance annotated, with an IOPATH for each path of its model; no SDF, vvp or compile message on our cells | period 5.001 ns (odd ps) and 0 (fail), 5.002 (pass); input and output delay 0 and half the period (fail), 1 ps and half the period less 1 ps (pass): `test_block_gls.py::test_schedule_limits`<br>one sample off (fail), none off (pass): `test_block_gls.py::test_samples_one_cycle_wrong`, `test_block_gls.py::test_samples_equal_pass`<br>on the flow's results: `test_block_gls.py::test_block_gls_passes`, rails swapped `test_block_gls.py::test_block_gls_swapped_rails_fail`, t_eval gone `test_block_gls.py::test_block_gls_no_t_eval_fails`, expected Q inverted `test_block_gls.py::test_block_gls_inverted_expectation_fails` | a single cycle's routed sample off (0 for 1, 1 for 0, x; the first and the last datum's): `test_block_gls.py::test_samples_one_cycle_wrong`<br>the RTL off for one datum (first, last): `test_block_gls.py::test_rtl_one_datum_wrong`<br>one of two instances without an IOPATH or its CELL, of another type, twice, unknown: `test_block_gls.py::test_annotation_one_item`; on the flow: `test_block_gls.py::test_block_gls_renamed_instance_fails`<br>one pin pair with two CONDs: `test_block_gls.py::test_cond_twice_on_one_pair_fails` | the widest min..max spread (printed), the wider CELL first or last: `test_block_gls.py::test_spread_is_the_widest`<br>q printed MSB first, the captured bit at either end of a two-bit word: `test_block_gls.py::test_rtl_q_bit_order` | SDF cut short, empty, an extra parenthesis, not a DELAYFILE: `test_block_gls.py::test_sdf_broken`<br>vvp short of its count of cycles, without its end, a line not read: `test_block_gls.py::test_run_sim_count`, `test_block_gls.py::test_samples_run_ended_early`<br>tclsh, sta, iverilog or vvp missing from PATH: `test_block_gls.py::test_block_gls_tool_missing`<br>no kit: `test_block_gls.py::test_block_gls_nokit` | `gate_bugs/block_gls_x_sample_equal.patch` |
| block SPICE | `checks/block_spice.py` | every run (pre-route and routed deck at each spec corner's condition: typ 27 C, slow 125 C, from our Liberty) Q right in every cycle, decoder rails settled, margin > 0 (the rail gap at the decoder less its resolution, margin.py's rule); the block's clock period a positive multiple of 4 ps (block/spec.tcl, 5.0 ns); clock buffers walked back at most CLOCK_WALK (8) | one run's margin -0.01 ps and 0 (fail), +0.01 ps (pass): `test_block_spice.py::test_judge_runs_one_margin`<br>on the flow: resolution just above the worst routed gap (fail), just below (pass): `test_block_spice.py::test_resolution_at_the_worst_routed_gap`; a rail's cap closing the gap: `test_block_spice.py::test_rail_cap_closes_the_gap`; decoder rails swapped: `test_block_spice.py::test_decoder_rails_swapped_fails`<br>period 5.002 ns and 0 (fail), 5.0 and 5.004 (pass): `test_block_spice.py::test_spec_period_edges` | each run alone (pre-route, routed; typ, slow) at margin 0 or -0.01 ps, the others 20 ps: `test_block_spice.py::test_judge_runs_one_margin`<br>one cycle of one run with Q wrong (first, last), not settled; its margin missing; margin.py's word against its margin; no rows: `test_block_spice.py::test_judge_runs_one_item` | worst margin the smallest run, largest MF the largest pair (the gate's line and the report's summary), in either order: `test_block_spice.py::test_worst_run_and_largest_mf`<br>MF of a pair with the larger rail first or second: `test_block_spice.py::test_mf_of_either_order` | SPEF not one, without C_UNIT, a line not read, no net, cut short, empty: `test_block_spice.py::test_spef_broken`<br>on the flow: no SPEF, a path net missing, netlist and SPEF disagreeing, unknown corner, no kit: `test_block_spice.py::test_bad_input`<br>the clock walk ending by its count of buffers: `test_block_spice.py::test_clock_walk_count`<br>tclsh or ngspice missing from PATH: `test_block_spice.py::test_tool_missing`<br>a damaged report: `test_block_spice.py::test_damaged_report_fails` | `gate_bugs/block_spice_worst_is_max.patch` |
| unmet list | `checks/unmet.py` (figures, met, same_value, check, read_list, read_misses, miss_rows, check_rows, sow_rows); `checks/cicost.py` parse (the CI budget rows of reports/ci_time.md) | every goal of each cell's spec.tcl (`min`, `max`; the limit itself met); project.tcl goals make_ci_minutes <= 30, ci_shared_stage1_core_s <= 600, ci_block_stage_core_s <= 600; project.tcl ci_budget single_input <= 150, tel <= 360, sequential <= 480 core-s; the statement of work (cells/plan.tcl, project.tcl items) built only with its sign-off row; a listed value within 1 % of the measured one (checks/unmet.py), its goal the spec's | min goal at / 0.001 below: `test_unmet.py::test_goal_at_limit_met[min]`, `test_unmet.py::test_goal_just_past_unmet[min]`<br>max goal at / 0.001 above: `test_unmet.py::test_goal_at_limit_met[max]`, `test_unmet.py::test_goal_just_past_unmet[max]`<br>two-sided goal, each side: `test_unmet.py::test_goal_at_limit_met[both-min]`, `test_unmet.py::test_goal_at_limit_met[both-max]`, `test_unmet.py::test_goal_just_past_unmet[both-min]`, `test_unmet.py::test_goal_just_past_unmet[both-max]`<br>each committed report goal 0.01 past its limit either way, fails the list: `test_unmet.py::test_damaged_report_fails_the_list`<br>make_ci_minutes 0.1 min over (must be listed) / under (must not): `test_unmet.py::test_ci_time_edges`<br>shared core-s 0.1 over / at: `test_unmet.py::test_ci_shared_goals`<br>ci_budget 0.1 over / at: `test_unmet.py::test_ci_budget_one_cell`<br>a listed miss failing on its assertion keeps CI green, one crashing or passing (its gate mended, its row still listed) fails it: `test_gates_md.py::test_listed_miss_is_a_strict_xfail`<br>tolerance at 1 % over and under: `test_unmet.py::test_list_at_tolerance_passes`; just past each: `test_unmet.py::test_list_past_tolerance_fails`; 1.5 % off each way / 0.5 % off on the committed reports: `test_unmet.py::test_damaged_list_fails`, `test_unmet.py::test_list_within_tolerance_passes` | four goals at their limits, one 0.001 past, each side: `test_unmet.py::test_one_goal_past_among_met`<br>one cell just over its kind's budget, the others under; at it: `test_unmet.py::test_ci_budget_one_cell`<br>one shared part over, the other under: `test_unmet.py::test_ci_shared_goals`<br>one of two listed misses missing from the list: `test_unmet.py::test_listed_miss_missing_from_list_fails`; one listed at another value: `test_unmet.py::test_listed_miss_with_another_value_fails`<br>one built cell's folder removed: `test_unmet.py::test_removed_cell_folder_goes_on_the_list`; one planned cell with two gates missing: `test_unmet.py::test_planned_cell_appears`; one item's sign-off row removed: `test_unmet.py::test_item_row_removed_goes_on_the_list` | rise/fall skew, the slower edge over the faster, rise and fall each the faster: `test_unmet.py::test_rise_fall_skew_both_orders`<br>largest NED and NSD over MF 1 to 4, rising and falling with MF: `test_unmet.py::test_leak_largest_over_mf_both_orders`<br>the 1 % of the measured value, not the listed one (99 against 100 passes, 100 against 99 fails): `test_unmet.py::test_tolerance_is_of_the_measured_value` | misses.tsv missing, empty, bad header, no gate, no hole, two columns, not a test id, no such file or test, a row twice: `test_unmet.py::test_misses_broken_is_an_error`<br>GATES.md missing, without its figures section, a short row: `test_unmet.py::test_gates_md_broken_is_an_error`<br>unmet.tsv missing: `test_unmet.py::test_list_missing_is_a_clear_error`; a row twice: `test_unmet.py::test_list_row_twice_is_an_error`; a row of 3 columns or cut short: `test_unmet.py::test_list_garbled_row_is_an_error`; a goal other than the spec's: `test_unmet.py::test_list_goal_other_than_the_spec_fails`<br>sign-off missing, empty, no run line, tables removed or garbled, unknown item, another gate: `test_unmet.py::test_damaged_signoff_is_an_error`<br>reports missing or of the schematic: `test_unmet.py::test_no_report_is_a_clear_error`; chain report missing, not measured, another decoder, no condition: `test_unmet.py::test_chain_report_missing_or_not_measured_fails`; leak report without MF 4, a value not a number, no ours row, empty: `test_unmet.py::test_leak_report_broken_is_an_error`; of another run: `test_unmet.py::test_goal_read_from_leak`<br>ci_time.md without total or missing: `test_unmet.py::test_ci_time_missing_is_a_clear_error`; of other cores, without its cost section or row: `test_unmet.py::test_ci_record_of_another_run_is_an_error`; cost table damaged: `test_cicost.py::test_damaged_table_fails`<br>typical Liberty cut short: `test_unmet.py::test_liberty_cut_short_is_a_clear_error` | `gate_bugs/unmet_min_strict.patch` |
| sign-off | `scripts/signoff.py` (read_records, placeless, item_rows, liberty_figures, table, parse, main --check); `tests/signoff.py` (record, record_item, record_case) | every gate column (scripts/signoff.py GATES) recorded for every cell under cells/, none "missing"; each gate a test records is a column; a fresh `make test`'s table equal to the committed reports/signoff.md but for the commit; records of one run; an item's row only from the test project.tcl names as its gate (project.tcl items) | every record: `test_signoff.py::test_complete_and_equal_passes`; one short: `test_signoff.py::test_missing_gate_fails`<br>a figure moved by a word: `test_signoff.py::test_moved_figure_fails`; a setup time by 0.1 ps: `test_signoff.py::test_moved_timing_check_fails`<br>another commit equal / another command differs: `test_signoff.py::test_fresh_run_on_another_commit_equals`<br>an item gone, moved, a part gone: `test_signoff.py::test_item_changes_fail_check` | each gate's record missing for one cell, every other record there: `test_signoff.py::test_one_gate_missing_fails` (a parameter per recorded gate)<br>one cell's figure moved: `test_signoff.py::test_moved_figure_fails`<br>one item record of another run: `test_signoff.py::test_bad_records_fail[two runs]` | slowest arc and edge, standing first or second, rise or fall: `test_signoff.py::test_slowest_arc_both_orders`; a setup check larger than every delay is no arc: `test_signoff.py::test_liberty_figures_delay_arcs_only`<br>worst fraction of limit (independent bench columns): none: made and judged by the independent bench's own test, which records it as text (its row); the sign-off compares it as written | records folder missing: `test_signoff.py::test_no_records_fails`; empty: `test_signoff.py::test_empty_records_folder_fails`<br>unknown item, another gate, no test, two runs, no run line, run not a run line, a figure with a bar, not JSON: `test_signoff.py::test_bad_records_fail`<br>a record of a gate of no column, of a cell not under cells/: `test_signoff.py::test_record_the_table_has_no_place_for_fails`; a gate recorded but no column: `test_signoff.py::test_every_recorded_gate_is_a_column`<br>sign-off text without or with two run lines, tables removed, headers or rows garbled, a row twice: `test_signoff.py::test_damaged_text_does_not_parse`<br>no committed table for --check: `test_signoff.py::test_committed_signoff_missing_fails_check`<br>typical Liberty missing or cut short: `test_signoff.py::test_liberty_broken_is_a_clear_error` | `gate_bugs/signoff_column_dropped.patch` |
| stages | `scripts/stages.py`; `checks/cicost.py` (read_stage, read_run, core_seconds, tally, render, parse); conftest's cost records | the order of SETRO: what we build, CI: central cells and the routed block first, then sequential cells, then the rest, each only after those before it pass, the sign-off check last; a stage passes on pytest exit 0 alone; stages 1 and 2 need cells and tests; every stage run leaves cost records that read, as many as the tests its pytest ran (checks/cicost.py); CI time: make_ci_minutes <= 30 (project.tcl; judged on the unmet list) | every stage exit 0: `test_stages.py::test_every_stage_passing_runs_all_then_signoff`; exit 1: `test_stages.py::test_one_stage_failing_stops_the_rest`<br>exit 5, 2, 3, 4 at stages 1 and 3: `test_stages.py::test_stage_exit_other_than_0_fails`; no test collected in stage 1 or 2 (real pytest): `test_stages.py::test_stage_without_tests_fails`<br>no cells: stage 1 fails, stages 3 and 4 pass: `test_stages.py::test_stage_without_cells`<br>a damaged central cell stops CI at stage 1 / the clean copy passes: `test_stages.py::test_damaged_central_cell_stops_ci_at_stage_1`, `test_stages.py::test_clean_copy_passes_stage_1` | each of the four stages failing alone, the others passing: `test_stages.py::test_one_stage_failing_stops_the_rest[1]`, `test_stages.py::test_one_stage_failing_stops_the_rest[2]`, `test_stages.py::test_one_stage_failing_stops_the_rest[3]`, `test_stages.py::test_one_stage_failing_stops_the_rest[4]`<br>the sign-off check alone failing: `test_stages.py::test_signoff_failing_fails_ci`<br>one stage without cost records: `test_stages.py::test_stage_without_cost_record_fails`<br>one stage's spec not reading: `test_stages.py::test_spec_not_reading_stops_ci`<br>--times with the last stage or the sign-off failing: `test_stages.py::test_times_written_only_after_a_full_pass`<br>every test in one stage: `test_stages.py::test_every_test_in_one_stage`; every cell: `test_stages.py::test_every_cell_in_one_stage` | core-seconds the larger of wall and CPU, each the larger: `test_cicost.py::test_core_seconds_the_larger_both_orders`<br>the costliest gate group first, each the costlier: `test_cicost.py::test_costliest_group_first_both_orders` | cost records garbled: `test_cicost.py::test_garbled_record_fails`; cut short or empty: `test_cicost.py::test_record_file_cut_short_fails`; a stage without: `test_cicost.py::test_stage_without_records_fails`, `test_stages.py::test_stage_without_cost_record_fails`; garbled in a real run: `test_stages.py::test_cost_records_garbled_fail`; records fewer or more than the tests run: `test_cicost.py::test_records_counted_against_tests_run`, `test_stages.py::test_stage_records_other_than_its_tests_fail`; exit 0 without pytest's summary line: `test_stages.py::test_stage_without_summary_line_fails`, its count read: `test_stages.py::test_tests_run_of_a_summary`<br>cost table damaged: `test_cicost.py::test_damaged_table_fails`<br>--stages 5 or a word, not a repo, TEST_JOBS=0, no kit: `test_stages.py::test_bad_input`<br>a stage crashing (pytest exit 3) or interrupted (2): `test_stages.py::test_stage_exit_other_than_0_fails`; a spec not reading: `test_stages.py::test_spec_not_reading_stops_ci` | `gate_bugs/stages_run_after_failure.patch` |

## Figures

Every figure the project reports (each column of reports/*.md, the README's
figures, the unmet list's measured values, each Liberty entry type), the
independent simulation that checks it (its own bench, not the code that made
the figure) and the bound, tight enough to catch a factor of 2, a swapped edge
or sense, and min for max. A figure no independent simulation checks says
"none: REASON" and is a row `check:FIGURE` of the unmet list.

| figure | where reported | made by | independent check | bound |
|---|---|---|---|---|
| cell size (sites, um2) | README.md cell table | `make views` (Magic LEF SIZE) | `test_figures.py::test_cell_sizes_from_gds`: prBoundary box of build/views/CELL/CELL.gds read by KLayout, site width from the kit's LEF | sites exact; area 0.005 um2 (its printed digit): catches x2, a site more |
| report area | reports/setro_*.md row "area" (ours, each kit netlist) | scripts/report.py (LEF SIZEs) | `test_figures.py::test_cell_sizes_from_gds`: ours from our GDS boundary, a kit netlist's the sum of its kit cells' boundaries in the kit's GDS | 0.00005 um2: catches x2 and a kit netlist one cell short |
| report delay ours | reports/setro_*.md rows "delay, IN edge to OUT edge", column ours, typ and slow | scripts/report.py (its own deck) | `test_report.py::test_report_agrees_with_liberty`: char's bench, our Liberty's first point (18.6 ps, 1 fF) | 2 % or 2 ps: catches x2, rise for fall (and2 A->Y 65 vs 128 ps), typ for slow |
| report output slew ours | reports/setro_*.md rows "output slew", column ours | scripts/report.py | `test_report.py::test_report_agrees_with_liberty`: our Liberty's rise/fall_transition first point | 5 % or 2 ps: catches x2, rise for fall (and2 A->Y 24.9 vs 54.8 ps), typ for slow |
| report delay and slew of kit netlists | reports/setro_*.md columns sc_ddpl, wddl, fig6, same, kit extracted: rows "delay, IN edge to OUT edge" and "output slew", typ; a '-' where the kit netlist's output does not follow | scripts/report.py on the kit cells extracted by `views -kit` | `test_figures.py::test_kit_netlists_against_own_bench`: tests/bench/kit_indep.py, an own deck of the same extracted kit netlists (arcs and side inputs from our typ Liberty's `when`, the input held 2 ns as the report's, trapezoidal at most 3 ps a step, crossings interpolated in Python; '-' from the kit cells' logic) | delay 0.3 % or 0.2 ps (measured <= 0.04 ps), slew 1 % or 0.2 ps (measured <= 0.07 ps): catch x2, rise for fall (all 60 delay and slew pairs of the five cells), a '-' for a figure and a figure for a '-' |
| report energy per edge of the kit netlist | reports/setro_dly2_1.md rows "supply energy, A to Y, per A rise/fall", column kit extracted, typ | scripts/report.py | `test_figures.py::test_kit_netlists_against_own_bench`: the own bench's supply current integrated (trapezoids) over each edge's 5 ns phase | 0.5 % (measured <= 0.08 %): catches x2 and rise for fall (17.84 vs 19.52 fJ) |
| report kit netlists at slow | reports/setro_*.md kit netlist columns at slow: delay, output slew, energy per edge; rows "arc delay ... max over its arcs and edges" and "delay per area" at slow; the kit column of "rail delay match" at slow | scripts/report.py | none: CI's budget: the own bench (tests/bench/kit_indep.py, the corner a parameter) takes about 32 s for the five cells' typ decks and would take as long again at slow; the slow leakage is checked ("report leakage of kit netlists") | - |
| report rail delay match ours | reports/setro_s2tel_1.md "rail delay match" rows, column ours, typ and slow | scripts/report.py (differences of its delay rows) | none: a difference of two delays under 0.1 ps; the check of each delay (our Liberty, 2 % or 2 ps) is far looser, and the kit bench runs the kit netlists only | - |
| leak rail skew at MF 2 and 3 | reports/leak_*.md "Rail skew and gap", MF 2 and 3 | tcl/leak.tcl | none: CI's budget (the own bench, tests/bench/rail_indep.py, about 10 s a MF for the two gates); MF 1 and MF 4 around them are checked | - |
| temperature gate rail skew, other conditions | reports/temperature.md rows typ -40, 125, 150 C and slow -40, 27, 150 C: gate rail skew, worst gate, per gate skew, datum, min gap | checks/temperature.py (tcl/leak.tcl at MF 4) | none: CI's budget (the own bench about 5 s a gate a condition); typ 27 and slow 125 C, CI's corners, are checked | - |
| report kit Liberty column | reports/setro_dly2_1.md column "kit Liberty" | scripts/report.py (reads the kit's Liberty) | `test_report.py::test_kit_liberty_column_is_its_first_point`: the kit Liberty files read whole by checks/libcompare | 0.005 (as printed): not a simulation, a copy of the kit's first point |
| report energy per edge | reports/setro_dly2_1.md rows "supply energy, A to Y, per A rise/fall", ours | scripts/report.py | `test_report.py::test_report_agrees_with_liberty`: our Liberty's internal power + C VDD^2 of a rising output + leakage over the phase | 10 %: catches x2; rise for fall barely (13.42 vs 15.09 fJ, 12 % apart) |
| report leakage ours | reports/setro_*.md rows "leakage, STATE" and "leakage, mean", ours | scripts/report.py (DC operating points) | `test_report.py::test_report_agrees_with_liberty`: our Liberty's leakage_power per state and their mean (char's DC runs) | 10 %: catches x2 and two states swapped (dly2 A=0 182 vs A=1 159 pW) |
| report leakage of kit netlists | reports/setro_*.md rows "leakage, STATE" and "leakage, mean over the N states", kit netlist columns, typ and slow | scripts/report.py (operating points; a state-holding cell: DC sweeps) | `test_figures.py::test_kit_netlists_against_own_bench`: tests/bench/kit_indep.py's operating points (a held state from nodesets at the levels the kit cells' logic gives, its outputs checked), the count of states its own | 0.5 % (measured <= 0.08 %): catches x2 and two states exchanged (dly2 kit 198.19 vs 164.44 pW) |
| report TEL cycle energy | reports/setro_ddpl_*.md rows "supply energy per TEL cycle, A=a B=b" and mean, typ, ours and sc_ddpl | scripts/report.py (2 ns cycles, input gap 200 ps) | `test_figures.py::test_tel_energy_against_leak`: tcl/leak.tcl's own deck, the "d>d" rows at MF 1 (4 ns cycles, gap t_eval) | 1 % per datum, the data of largest and smallest energy the same: catches x2 and the largest and smallest datum exchanged |
| report TEL cycle energy slow and wddl | reports/setro_ddpl_*.md rows "supply energy per TEL cycle" at slow, and column wddl | scripts/report.py | none: leak runs at typ 27 C only in CI and drives the WDDL netlist return-to-zero, not in TEL cycles | - |
| report energy per TEL cycle of the decoder | reports/setro_tel2s_1.md rows "supply energy per TEL cycle, X before Y, after ..." | scripts/report.py | none: no other bench drives the decoder in TEL cycles | - |
| report output rail gap per datum | reports/setro_ddpl_*.md rows "output rail gap Y/YN, A=a B=b" | scripts/report.py | none: the leak bench reports only the smallest gap over the data (checked as the t_eval loss); the others have no second bench | - |
| report t_eval loss | reports/setro_ddpl_*.md row "t_eval loss, max over data", typ, ours and sc_ddpl | scripts/report.py | `test_figures.py::test_teval_loss_against_leak`: t_eval - the smallest output rail gap at MF 1 of tcl/leak.tcl (1 fF on each rail) | 1.0 ps (measured <= 0.48 ps): catches x2, the least loss over data for the largest, slow's for typ |
| report t_eval loss slow | reports/setro_ddpl_*.md row "t_eval loss, max over data", slow; wddl column | scripts/report.py | none: leak's rail gaps at slow 125 C are at MF 4 (reports/temperature.md), not 1 fF on each rail; the wddl netlist is not run in TEL cycles by leak | - |
| report arc delay ratio | reports/setro_*.md row "arc delay, ours / kit netlist, max over its arcs and edges", typ | scripts/report.py | `test_figures.py::test_kit_netlists_against_own_bench`: the report's ours delays (checked: "report delay ours") over the own bench's kit delays, the max over arcs and edges recomputed | 0.3 % + 0.0005: catches x2 and the least ratio over the arcs for the largest |
| report delay per area | reports/setro_dly2_1.md row "delay per area, ours / kit extracted", typ | scripts/report.py | `test_figures.py::test_kit_netlists_against_own_bench`: mean of the report's ours rise and fall delays over our area, over the own bench's kit mean over the kit area (areas: "report area") | 0.3 % + 0.0005: catches x2 |
| report rail delay match | reports/setro_s2tel_1.md rows "rail delay match, A=a: ..." and "max over data", kit netlist column (fig6), typ | scripts/report.py (differences of its delay rows) | `test_figures.py::test_kit_netlists_against_own_bench`: the difference of the own bench's two rise delays per datum, and their max | 0.1 ps (measured <= 0.02 ps): catches x2 (0.96 vs 1.92 ps) and the least for the max (0.55 for 0.96 ps) |
| report setup and hold | reports/setro_s2tel_1.md rows "setup, ..." and "hold, ..." (our Liberty, first point) | scripts/report.py (reads our Liberty) | `test_indep.py::test_committed_liberty_passes`: the bench's own bisection of each timing check point; the report's copy of the Liberty by `test_report.py::test_report_agrees_with_liberty` (as printed) | 5 % or 2 ps: catches x2 (19 vs 38 ps), rise for fall (-11 vs 19 ps), setup for hold |
| leak E per cycle | reports/leak_*.md "Energy per cycle" rows, every netlist, MF 1-4 | tcl/leak.tcl (10 ps steps, trapezoids) | `test_leak.py::test_independent_bench`: tests/bench/leak_indep.py's own deck and Simpson integral, each datum repeated ("d>d" rows), MF 1 and 4, every netlist | 0.5 % of E: catches x2 and a swapped datum; other transitions and MF 2, 3 only recomputed from leak's raw file (`test_leak.py::test_recompute`) |
| leak NED and NSD | reports/leak_*.md "NED and NSD against MF", every netlist | tcl/leak.tcl | `test_figures.py::test_tel_energy_against_leak`: scripts/report.py's 4 data at 1 fF each (MF 1, ours and sc_ddpl); `test_leak.py::test_independent_bench`: NED over the repeated data at MF 1 and 4 | MF 1: 10 % or 0.1 (abs %); MF 1, 4: 3 % or 0.1: catch x2, NED halved, min for max (a negative NED); wddl at MF 2, 3: only recomputed from the raw file |
| leak rail skew and gap at MF 1 | reports/leak_*.md "Rail skew and gap", MF 1, ours and sc_ddpl | tcl/leak.tcl | `test_figures.py::test_teval_loss_against_leak`: scripts/report.py's output rail gaps at 1 fF each | 1.0 ps: catches x2 and min for max |
| leak rail skew at unequal loads | reports/leak_*.md "Rail skew and gap", MF 4, ours and sc_ddpl (typ 27 C) | tcl/leak.tcl | `test_figures.py::test_rail_skew_against_own_bench`: tests/bench/rail_indep.py, an own deck saving the output rails (CL1 1 fF, CL2 4 fF, each datum two cycles, at most 6 ps a step, crossings in Python): the max skew and min gap over the data | 1.0 ps (measured <= 0.45 ps): catches x2, the least skew over the data for the largest, the MF 1 row for MF 4's |
| leak t_eval | reports/leak_*.md line "t_eval" | tcl/leak.tcl (the delay cell's rising delay) | `test_figures.py::test_teval_against_corner_liberty`: cell_rise of the delay cell in the Liberty of the report's corner and temperature at its chain pins' load | 3 %: catches x2, another temperature's or corner's |
| chain t_eval | reports/tel_chain.md column "t_eval ps", 12 conditions | checks/margin.py (its chain deck) | `test_figures.py::test_teval_against_corner_liberty`: cell_rise of the delay cell in the Liberty of that corner and temperature at its chain pins + the report's CKD wire | 3 % (measured <= 1.5 %): catches x2, temperatures exchanged, slow for typ; rise for fall not (the delay cell's edges lie within 1 %) |
| chain min rail gap and margin | reports/tel_chain.md columns "min rail gap at decoder ps", "margin ps"; block.md's rows | checks/margin.py, checks/block_spice.py (one deck code) | none: only margin.py's deck simulates the chain at transistor level; a second bench of the whole chain is a whole-chain simulation outside CI's budget | - |
| chain resolution | reports/tel_chain.md column "resolution ps"; block.md | checks/margin.py (mismatch bisection) | none: no second bench of the decoder's mismatch samples | - |
| chain Q right and rails settled | reports/tel_chain.md, reports/block.md columns "Q right", "rails settled" | checks/margin.py | none: counts of the deck's own cycles; the routed block's gate-level run (checks/block_gls.py) checks Q on SDF delays, not these cycles | - |
| chain rail timing | reports/tel_chain.md "late rail at 90 %", "rails at 10 %", "latest first rail", "rail slew", "evaluation window"; block.md's timing table | checks/margin.py | none: no second bench of the chain's rail waveforms | - |
| chain wire estimate | reports/tel_chain.md HPWL and C_wire per net, c_wire; block.md "estimate fF" | checks/margin.py (label centres, tech LEF) | none: an estimate by rule, not a measurement; the routed SPEF in reports/block.md stands beside it | - |
| block t_eval | reports/block.md column "t_eval ps" | checks/block_spice.py | `test_figures.py::test_teval_against_corner_liberty`: pre-route rows against the Liberty's cell_rise | 3 %: catches x2, slow for typ; routed rows (clock tree buffers in the deck): none |
| block cell area and count | reports/block.md "standard cell area (no fill)", "standard cells (no fill)", "utilization" | checks/block_report.py (the flow's 6_report.json) | `test_figures.py::test_block_cell_area_from_masters`: the masters' counts times their GDS boundaries (ours and the kit's) | 0.005 um2, count exact, utilization 0.006 %: catches x2 and a count more |
| block floorplan figures | reports/block.md "die area", "core area", "fill cells", "rows"; cells by master | checks/block_report.py (the flow's metrics, 6_final.v) | none: the flow's own floorplan and netlist; no second placer in CI | - |
| block wire and RC | reports/block.md "routed fF", "wire fF", resistor and cap counts, Q load | checks/block_spice.py (OpenRCX SPEF) | none: OpenRCX is the only extractor the flow has | - |
| block MF as routed | reports/block.md "MF as routed" (wire + pins, MF typ, slow) and "Largest MF" | checks/block_spice.py | `test_figures.py::test_block_mf_from_liberty`: the pins' share from chain/tel_chain.v and our Liberty of each corner; MF and the largest recomputed | pins 0.002 fF, MF 0.0015: catch typ and slow exchanged, pins x2, the least MF for the largest; the wire part: see "block wire and RC" |
| temperature t_eval | reports/temperature.md column "t_eval ps" (8 conditions) | checks/temperature.py (leak's delay cell run) | `test_figures.py::test_teval_against_corner_liberty`: every condition's Liberty cell_rise; `test_temperature.py::test_teval_against_liberty` (fresh run, typ 27 and slow 125) | 3 % (5 % in test_temperature): catches x2, temperatures exchanged, slow for typ |
| temperature gate rail skew | reports/temperature.md, typ 27 C and slow 125 C: "gate rail skew ps", "worst gate, datum", per gate "rail skew", "at datum", "min output rail gap" (MF 4) | checks/temperature.py (tcl/leak.tcl at MF 4) | `test_figures.py::test_rail_skew_against_own_bench` (per gate), `test_figures.py::test_temperature_gate_skew_against_own_bench` (the largest over the gates): tests/bench/rail_indep.py at the row's t_eval | 1.0 ps; the datum (the gate) the bench's unless another's skew lies within 2 ps of it: catch x2, the least skew over the data (over the gates) for the largest, another datum |
| temperature chain skew and margin | reports/temperature.md "chain skew", "largest skew", "margin" | checks/temperature.py from reports/tel_chain.md | none: the chain's min gap has no second bench (see "chain min rail gap and margin") | - |
| CI stage times | reports/ci_time.md "time" per stage, total | scripts/stages.py | none: one run's wall-clock times; no simulation, and a second clock would time another run | - |
| CI core-seconds | reports/ci_time.md per cell, gate group and stage; unmet.tsv ci_core_s, ci_shared_stage1_core_s | checks/cicost.py from the tests' records | none: measured from the run's own records (their tally: test_cicost); nothing else measures a test's time | - |
| sign-off DRC markers | reports/signoff.md "DRC alone", "DRC in rows with kit cells" (markers, instances) | checks/drc.py, checks/abut.py (the kit's run_drc.py) | none: the kit's deck is the only DRC of the kit's rules | - |
| sign-off LVS devices | reports/signoff.md "LVS" (match, N devices) | checks/lvs.py (netgen) | `test_figures.py::test_lvs_devices_from_schematic`: the hand CDL's devices, parallel ones of one size counted once | exact: catches a device more or x2 |
| sign-off bench statistics | reports/signoff.md "independent bench" (checks, worst fraction of limit) | tests/test_indep.py (the bench's own count) | none: the bench's own statistic of its comparisons; test_indep's coverage check recounts what it compared, not the fraction | - |
| sign-off STA instances | reports/signoff.md "routed block, STA" | checks/block_sta.py (OpenSTA) | none: OpenSTA is the only timer in the flow | - |
| sign-off area | reports/signoff.md "area" | scripts/signoff.py (our Liberty's area) | `test_figures.py::test_cell_sizes_from_gds`: the GDS boundary | 0.00005 um2: catches x2 |
| sign-off delay | reports/signoff.md "delay" (slowest arc at typ, 18.6 ps, 1 fF) | scripts/signoff.py (our Liberty) | `test_figures.py::test_signoff_delay_against_report`: scripts/report.py's own deck, its slowest arc at typ | 1 % or 1 ps, same arc and edge: catches x2, the other output edge, the fastest arc for the slowest |
| sign-off timing checks | reports/signoff.md "Timing checks" (rise, fall of each check) | scripts/signoff.py (our Liberty's first point) | `test_indep.py::test_committed_liberty_passes`: the bench's own bisection | 5 % or 2 ps: catches x2, rise for fall (-11 vs 19 ps), setup for hold |
| sign-off item figures | reports/signoff.md "Items" figures (fault margins, files, NED, worst margin) | the tests each item names | none: each copies its gate's figure; their checks are the rows of those figures (leak NED, temperature, chain) | - |
| unmet t_eval loss | unmet.tsv CELL.teval_loss_typ_ps | checks/unmet.py from reports/setro_*.md | `test_figures.py::test_teval_loss_against_leak`: leak's t_eval - MF 1 gap | 1.0 ps: catches x2 and min for max |
| unmet arc delay vs kit | unmet.tsv CELL.arc_delay_vs_kit | checks/unmet.py from reports/setro_*.md | `test_figures.py::test_kit_netlists_against_own_bench`: the ratio recomputed from the report's ours delays and the own bench's delays of the first kit netlist | 0.3 % + 0.0005: catches the least ratio for the largest |
| unmet leak NED and NSD | unmet.tsv CELL.leak_ned_pct, leak_nsd_pct (largest over MF 1-4) | checks/unmet.py from reports/leak_*.md | `test_figures.py::test_tel_energy_against_leak`: MF 1 (the largest here) against scripts/report.py | 10 % or 0.1 (abs %): catches x2 and min for max |
| unmet area | unmet.tsv CELL.area_um2 | checks/unmet.py from our Liberty | `test_figures.py::test_cell_sizes_from_gds`: the GDS boundary | 0.005 um2: catches x2 |
| Liberty cell_rise and cell_fall | lib/setro_typ_1p20V_27C.lib, lib/setro_slow_1p08V_125C.lib | tcl/char.tcl | `test_indep.py::test_committed_liberty_passes`: tests/bench/indep.py's own deck (every point at typ, both diagonals at slow); just past: `test_indep.py::test_limit_edges` | 0.2 % or 0.5 ps; rise and fall must lie 2 limits apart somewhere (swap check, `test_indep.py::test_swap_margin`): catches x2, rise for fall, typ values in the slow file |
| Liberty transitions | lib/ typ 27 C and slow 125 C: rise_transition, fall_transition | tcl/char.tcl | `test_indep.py::test_committed_liberty_passes` | 0.5 % or 1 ps: catches x2, rise for fall |
| Liberty internal power | lib/ typ 27 C and slow 125 C: rise_power, fall_power | tcl/char.tcl | `test_indep.py::test_committed_liberty_passes` | 0.5 % or 5e-4 C VDD^2: catches x2 and rise for fall |
| Liberty timing checks | lib/ typ 27 C and slow 125 C: rise_constraint, fall_constraint of non_seq_setup_rising, non_seq_hold_falling | tcl/char.tcl (bisection) | `test_indep.py::test_committed_liberty_passes`: the bench's own bisection | 5 % or 2 ps: catches x2, rise for fall, setup for hold |
| Liberty capacitance | lib/ typ 27 C and slow 125 C: capacitance, rise_capacitance, fall_capacitance | tcl/char.tcl | `test_indep.py::test_committed_liberty_passes`: the input charge of the bench's arcs, mean over its points | 1 %: catches x2 |
| Liberty capacitance range | lib/ every file: rise_capacitance_range, fall_capacitance_range (min, max) | tcl/char.tcl | `test_indep.py::test_committed_liberty_passes` (typ 27, slow 125: min and max of the bench's samples); `test_figures.py::test_capacitance_ranges_ordered` (every file) | 1 % each end; min <= mean <= max: catches x2 and min for max |
| Liberty leakage | lib/ typ 27 C and slow 125 C: cell_leakage_power, leakage_power per when | tcl/char.tcl (DC) | `test_indep.py::test_committed_liberty_passes`: the bench's own DC states | 0.5 %: catches x2 and two states swapped |
| Liberty limits | lib/ every file: max_transition, max_capacitance, min_capacitance, default_max_transition, default_max_capacitance, table indices | tcl/char.tcl from lib/grid.tcl | `test_indep.py::test_exact_edges` (typ 27), `test_corners.py::test_corner_limits` (every file): against lib/grid.tcl read as data (not a simulation) | 1e-6 relative: catches x2 and the grid's least for its largest |
| Liberty area | lib/ typ 27 C and slow 125 C: area | tcl/char.tcl (LEF SIZE) | `test_indep.py::test_exact_edges`: the GDS prBoundary box by KLayout | 1e-6 um2: catches x2 |
| Liberty other corners | lib/ the 10 files other than typ 27 C and slow 125 C: cell_rise, cell_fall, transitions, rise_power, fall_power | tcl/char.tcl (`make corners`) | `test_corners.py::test_corner_spot`: one table point per file (the files together every cell and table kind), the bench's own deck at the file's corner and temperature | 1 % or 0.5 ps; power 0.5 % or its floor: catches x2 (`test_corners.py::test_corner_spot_damaged`) and a file of another temperature; rise for fall only where the two edges lie over 1 % apart |
| Liberty other corners, other entries | lib/ the 10 files other than typ 27 C and slow 125 C: timing checks, capacitance, leakage, every table point but one | tcl/char.tcl | none: the bench simulates one point per file there (CI's budget); the timing checks' bisection is left to typ and slow; area, capacitance and leakage are not simulated there | - |
| Verilog specify delays | cells/CELL/CELL.v specify blocks (typ, 18.6 ps, 1 fF) | tcl/char.tcl (written from the Liberty) | `test_char.py::test_verilog_specify`: each specify delay against the committed typ Liberty's first point of its arc, whose figures `test_indep.py::test_committed_liberty_passes` simulates | exact to the written digit: catches x2 and rise for fall |
