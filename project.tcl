# The project as a whole: its own goals, and what the statement of work asks to
# be built (a cell's own goals are in its spec). checks/unmet.py measures the
# goals and keeps every one not met on the unmet list, beside every cell and
# item below that is not built yet.
#
# goals
#   make_ci_minutes: `make ci` (= make test) on 2 cores, all stages, in minutes,
#   as reports/ci_time.md records it (scripts/stages.py --times, clean clone).
#   ci_shared_stage1_core_s, ci_block_stage_core_s: core-seconds of stage 1's
#   shared tests (those of no cell, and a gate's mechanics shown on the first
#   cell) and of the whole routed-block stage, from the same record.
#
# ci_budget {KIND {max N} ...}: CI's core-seconds of one cell of each kind
#   (checks/cellspec.py ci_kind), over the cell stages (the block stage is one
#   figure above): the pytest durations of the tests parametrized by the cell,
#   each test on one worker (one core). Each cell is a row of the unmet list
#   while it is over its kind's budget; a cell of no kind has no budget and is
#   a row too.
#
# The cells it asks for are the library's plan, cells/plan.tcl (a project file
# names no cell: the cells are found under cells/).
#
# items {NAME {section S what W proof P gate G} ...}: every other thing it asks
#   for. An item is built when reports/signoff.md's item table holds its row: a
#   `make test` run in which the test G (a test file, or FILE::FUNCTION) passed
#   and recorded the item's key figure (tests/signoff.py record_item). P says
#   what that test proves. A planted fault's damaged copy says which fault it
#   is in its cell's tests/cases/CELL/faults.tsv (item, file, gate: a row of
#   cases.tsv), recorded when the copy is caught (record_case).
return {
    goals {
        make_ci_minutes {max 30}
        ci_shared_stage1_core_s {max 600}
        ci_block_stage_core_s {max 600}
    }
    ci_budget {
        single_input {max 150}
        tel {max 360}
        sequential {max 480}
    }
    items {
        chip {
            section {The chip}
            what {`tclsh setro.tcl chip`: pad ring, test structures and seal ring assembled}
            proof {the command assembles the chip's GDS from the committed sources}
            gate tests/test_chip.py
        }
        chip.pad_ring {
            section {The chip}
            what {pad ring of sg13g2_io pads}
            proof {every pad an sg13g2_io cell of the kit, each signal and supply of the test structures on one}
            gate tests/test_chip.py
        }
        chip.seal_ring {
            section {The chip}
            what {seal ring from the kit's PCell (klayout -zz -r)}
            proof {the seal ring is the kit PCell's, around the pad ring}
            gate tests/test_chip.py
        }
        chip.ring_oscillators {
            section {The chip}
            what {one ring oscillator per delay cell, with an enable and a divider of kit flip-flops}
            proof {post-layout simulation: each oscillates when enabled, stops when not, divided as designed}
            gate tests/test_chip.py
        }
        chip.dff_shift_chain {
            section {The chip}
            what {32-stage shift chain of the SC-DDPL flip-flop}
            proof {gate-level and SPICE simulation shift a pattern through the 32 stages}
            gate tests/test_chip.py
        }
        chip.cell_array {
            section {The chip}
            what {cell array of every cell}
            proof {every cell of the library placed in the array}
            gate tests/test_chip.py
        }
        chip.present80_sc_ddpl {
            section {The chip}
            what {first-round PRESENT-80 4-bit core in SC-DDPL, on its own supply pad}
            proof {simulated round outputs equal the cipher specification's; its supply on a pad of its own}
            gate tests/test_chip.py
        }
        chip.present80_wddl {
            section {The chip}
            what {first-round PRESENT-80 4-bit core in WDDL, on its own supply pad}
            proof {simulated round outputs equal the cipher specification's; its supply on a pad of its own}
            gate tests/test_chip.py
        }
        chip.present80_sbox {
            section {The chip}
            what {the cores' S-box written from the cipher specification}
            proof {the S-box's 16 entries equal the cipher specification's table}
            gate tests/test_chip.py
        }
        chip.drc {
            section {The chip}
            what {the whole chip passes the kit's DRC}
            proof {run_drc.py on the chip's GDS: 0 markers}
            gate tests/test_chip.py
        }
        chip.lvs {
            section {The chip}
            what {the whole chip passes LVS}
            proof {the chip's GDS against its netlist: netlists match}
            gate tests/test_chip.py
        }
        fault.xor2_outputs_swapped {
            section {Planted faults}
            what {ddpl_xor2 with true and false outputs swapped: the function check}
            proof {the damaged copy fails the function check}
            gate tests/test_cell_cases.py::test_case
        }
        fault.dly2_one_stage_short {
            section {Planted faults}
            what {dly2 with one stage removed (the TEL gap closes, tel2s decodes wrongly): the margin check}
            proof {the damaged copy fails the TEL chain margin check}
            gate tests/test_cell_cases.py::test_case
        }
        fault.dlyprog4_selects_swapped {
            section {Planted faults}
            what {dlyprog4 with its select inputs swapped: a tap-order test}
            proof {the damaged copy fails a tap-order test (each select value gives its own tap, in order)}
            gate tests/test_cell_cases.py::test_case
        }
        make_corners {
            section {The toolkit}
            what {`make corners`: Liberty at typ, slow and fast, each at -40, 27, 125 and 150 C}
            proof {every corner x temperature file holds every cell, its conditions those of its name,\
                one table point per file within 1 % (0.5 ps) of the independent bench}
            gate tests/test_corners.py::test_corner_files
        }
        leak_bench {
            section {Leakage bench}
            what {`tclsh setro.tcl leak`: E per cycle, NED and NSD at MF 1 to 4 beside the WDDL gate\
                and the same netlist in kit cells}
            proof {every printed figure recomputed from the raw file, the committed report that run's}
            gate tests/test_leak.py::test_report_current
        }
        temperature_proof {
            section {Temperature proof}
            what {at every temperature t_eval exceeds the largest rail skew at MF 4;\
                the delay against temperature published at typ and slow}
            proof {margin above 0 at typ and slow, -40, 27, 125 and 150 C}
            gate tests/test_temperature.py::test_margins_positive
        }
        next.transition_matrix_trv {
            section {Next release}
            what {transition matrix and total relative verbosity (TRV) per gate (the transition-matrix slides)}
            proof {each TEL gate's transition matrix and TRV from the leak bench's energies}
            gate tests/test_trv.py
        }
        next.sabl_ddcvsl {
            section {Next release}
            what {SABL and DDCVSL variants with single- and double-switch pull-down networks\
                (the SABL and DDCVSL paper, Table I)}
            proof {each variant through the cell gates and the leak bench}
            gate tests/test_sabl_ddcvsl.py
        }
        next.short_eval_window {
            section {Next release}
            what {a shorter evaluation window}
            proof {the TEL chain margin and the temperature proof passing at the shorter t_eval}
            gate tests/test_short_teval.py
        }
    }
}
