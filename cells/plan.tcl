# The library's plan: every cell the statement of work asks for ("The cells"),
# one for each name of its list, in its order. A cell is built when it has a
# folder here (CELL/CELL.mag and CELL/spec.tcl) and a row of reports/signoff.md's
# cell table with every gate passing (no "missing"); checks/unmet.py keeps every
# other on the unmet list. A cell folder the plan does not name is a cell all
# the same (the gates find the folders); the plan only says what is still owed.
#   cells {CELL {section S what W} ...}
return {
    cells {
        setro_dly2_1      {section {The cells, 1 core} what {fixed TEL delay}}
        setro_s2tel_1     {section {The cells, 1 core} what {single rail to TEL encoder with precharge}}
        setro_ddpl_and2_1 {section {The cells, 1 core} what {SC-DDPL AND2/NAND2}}
        setro_ddpl_xor2_1 {section {The cells, 1 core} what {SC-DDPL XOR2/XNOR2}}
        setro_tel2s_1     {section {The cells, 1 core} what {rail-order decoder latch}}
        setro_dly1_1      {section {The cells, 2 delay family} what {dly1, drive 1}}
        setro_dly1_2      {section {The cells, 2 delay family} what {dly1, drive 2}}
        setro_dly4_1      {section {The cells, 2 delay family} what {dly4, drive 1}}
        setro_dly4_2      {section {The cells, 2 delay family} what {dly4, drive 2}}
        setro_dly8_1      {section {The cells, 2 delay family} what {dly8, drive 1}}
        setro_dly8_2      {section {The cells, 2 delay family} what {dly8, drive 2}}
        setro_dly2_2      {section {The cells, 2 delay family} what {dly2, drive 2, to complete the family}}
        setro_dlyprog4_1  {section {The cells, 2 delay family} what {programmable delay: four taps, two-bit select}}
        setro_hold_1      {section {The cells, 2 delay family} what {hold delay, drive 1}}
        setro_hold_2      {section {The cells, 2 delay family} what {hold delay, drive 2}}
        setro_ddpl_or2_1  {section {The cells, 3 logic and state} what {SC-DDPL OR2/NOR2}}
        setro_ddpl_mux2_1 {section {The cells, 3 logic and state} what {SC-DDPL MUX2}}
        setro_ddpl_dff_1  {section {The cells, 3 logic and state} what {SC-DDPL flip-flop of the SC-DDPL paper,\
            Sec. III-D (NAND SR latch, two OR-gated NOR SR latches on opposite clock phases, TEL output layer),\
            with setup/hold arcs}}
    }
}
