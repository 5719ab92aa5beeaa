# Must be refused: code in the table: the safe child has no exec, set or file
release none
corner tt mos mos_tt cap cap_typ temp 27 vdd 3.3
row sndr [exec touch spec_code_ran]
