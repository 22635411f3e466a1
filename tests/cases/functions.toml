# Functions of the layout cases, checked in ngspice by valley.truth

[CASE_NAND2]
function = { Y = "!(A & B)" }

[CASE_NOR2]
function = { Y = "!(A | B)" }

[CASE_NAND3]
function = { Y = "!(A & B & C)" }

[CASE_AOI21]
function = { Y = "!((A1 & A2) | B1)" }

[CASE_OAI21]
function = { Y = "!((A1 | A2) & B1)" }

[CASE_AOI22]
function = { Y = "!((A1 & A2) | (B1 & B2))" }

[CASE_MUX2]
function = { X = "(A0 & !S) | (A1 & S)" }

[CASE_LATCH]
latch = { data = "D", enable = "G", output = "Q" }

[CASE_SUM]
function = { SUM = "H ^ CIN" }

[CASE_CARRY]
function = { COUT = "(A & !H) | (CIN & H)" }

[CASE_NAND2_2]
function = { Y = "!(A & B)" }

[CASE_NOR2_2]
function = { Y = "!(A | B)" }

[CASE_INV_3]
function = { Y = "!A" }

[CASE_XOR2_AOI]
function = { X = "A ^ B" }

[LATCH_INNER_KEEPER]
latch = { data = "D", enable = "G", output = "Q" }

[LATCH_C2MOS]
latch = { data = "D", enable = "G", output = "Q" }

[LATCH_NAND_KEEPER]
latch = { data = "D", enable = "G", output = "Q", reset = "RESET_B" }

[DFF_RESET]
flipflop = { clock = "CLK", data = "D", reset = "RESET_B", output = "Q" }

[DFSR_TG]
flipflop = { clock = "CLK", data = "D", set = "SET_B", reset = "RESET_B", output = "Q", both = "reset", together = "race" }

[DFSR_C2MOS]
flipflop = { clock = "CLK", data = "D", set = "SET_B", reset = "RESET_B", output = "Q", both = "reset", together = "race" }

[DFSR_P42]
flipflop = { clock = "CLK", data = "D", set = "SET_B", reset = "RESET_B", output = "Q", both = "reset", together = "race" }
