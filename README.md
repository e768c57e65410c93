# SETRO

Side-channel-resistant standard cells for the open IHP SG13G2 kit, drawn to
abut the kit's `sg13g2_stdcell` cells (3.78 um rows, 0.48 um site, rails and
pins on Metal1). This release carries the spine: `setro_dly2_1`, the fixed
delay that sets t_eval in the TEL scheme, from a hand-placed layout through
DRC, LVS, extraction, characterization, a routed block and the block's own
DRC and LVS.

## On a fresh machine

Set up and build the library (views, LEF, Liberty):

    make lib

Set up and run every test (the command CI runs):

    make test

Both install what is missing (Debian packages, pytest) through
`scripts/setup.sh`. The IHP kit must be at `$PDK_ROOT/ihp-sg13g2` and
OpenROAD-flow-scripts at `$FLOW_HOME`; without the kit every step says
`nokit` and stops. `NUM_CORES` (default 2) bounds the cores of the flow and
the DRC deck.

## The toolkit

    tclsh setro.tcl views CELL [-mag FILE] [-outdir DIR]
    tclsh setro.tcl views -kit KITCELL [-outdir DIR]
    tclsh setro.tcl char CELL -corner typ|slow|fast -temp -40|27|125|150 [-netlist F] [-out LIB]
    tclsh setro.tcl template [-check [FILE]]
    tclsh setro.tcl kit

- `views`: Magic in batch, in its own run folder: GDS, LEF (CLASS CORE,
  SITE CoreSite, SYMMETRY X Y), LVS netlist, parasitic SPICE (`ext2spice`
  cthresh 0, rthresh 0) and a Verilog stub, into `build/views/CELL/`; the LEF
  is also installed (and committed) as `cells/CELL/CELL.lef`. A layout not
  drawn for ihp-sg13g2 is refused with nothing written. The same layout gives
  the same bytes (GDS time stamps fixed, capacitors in a fixed order), and
  both netlists say which layout they come from (`* setro views: layout
  PATH sha256 HASH`).
- `views -kit KITCELL`: a kit cell read from the kit GDS and extracted by the
  same Magic script into `build/views/kit/KITCELL/`, so a kit peer is
  measured like for like with our cell.
- `char`: one ngspice session per corner on the parasitic netlist; NLDM
  tables (cell_rise, cell_fall, rise/fall_transition), internal power, pin
  capacitance and leakage into `lib/setro_<corner>_<V>_<T>C.lib`, named like
  the kit's, on the grid of `lib/grid.tcl`. At typ 27 C it also writes the
  specify delays of the cell's Verilog model. The header and each cell group record the
  layout each cell was made from (path and sha256); the committed Liberty and
  specify delays are written only from a netlist of the committed `.mag`
  (otherwise `char` refuses and names `views`), and every output path is
  checked before ngspice starts.
- `template`: measures the kit's row rules (rails, NWell and pSD edges, taps,
  pins) from its GDS and LEF into `template.tcl`.

A cell is one folder `cells/CELL/`: the hand-placed `.mag`, the hand-written
`.cdl`, the Verilog model, `spec.tcl` (pins, kit peer, goals) and the
generated LEF. Adding a cell touches no other file.

## Gates (`make test`)

| gate | what fails it |
| --- | --- |
| DRC (`checks/drc.py`) | any marker of the kit's `run_drc.py --no_density`, every kind counted, on the lone cell and on abutment rows with kit cells (plain and flipped); a top cell with nothing on Activ, GatPoly or Metal1 (empty, or another kit's layers) |
| LVS (`checks/lvs.py`) | anything but "Netlists match" with every device an exact match and every pin paired with the pin of its exact name (case included, as spelled in the CDL), read from the reports |
| function (`tests/bench/function.py`) | parasitic netlist at typ and slow sampling a bit pattern differently from the Verilog model in Icarus |
| views | a layout of another process accepted; two runs giving other bytes; committed LEF not equal to the regenerated one; a LEF off its GDS (`checks/lefcheck.py`: ORIGIN, FOREIGN, SIZE, pins on their net and covering its Metal1.pin shapes, OBS covering the other Metal1, antenna areas); a Liberty value off a fresh `char` by more than 1 % (0.5 ps); a Liberty not made from the committed layout; specify delays not from the Liberty; a KLayout XOR equal to a kit cell |
| independent bench (`tests/bench/indep.py`) | any Liberty entry off its own simulation (every point of every delay, transition and power table, pin capacitance and its ranges, leakage of each state and the mean), `function` unlike the Verilog model in Icarus or the netlist's DC states, timing_sense unlike the function, area unlike the GDS prBoundary, a table index, template or limit unlike `lib/grid.tcl` |
| block (`block/`) | the routed block's DRC, LVS, STA through the cell, or a flow setting off `block/spec.tcl` |
| unmet list | a goal of a spec not met and not in `unmet.tsv`, or listed but met |

Each gate has damaged copies (in `tests/cases/` or made at test time) that
must fail it. The unmet list, `unmet.tsv`, holds each figure not yet met with
its goal and measured value; `python3 checks/unmet.py` prints it.

## Reports

`reports/CELL.md`: area, delay, slew, energy and leakage beside the cell's
kit peer (`spec.tcl` kit_peer), both extracted by `views` (the kit cell from
the kit GDS) and measured by one bench, with the kit Liberty as a reference
column, and a picture of the layout. Every goal stated against the kit takes
this like-for-like measurement.
