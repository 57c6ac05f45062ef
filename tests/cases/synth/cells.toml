# Synthesiser test cases

[case_c2_stack2]
function = "Q = C(A,B)"
drive = 2
ports = { A = "input", B = "input", Q = "output", VDD = "inout", VSS = "inout" }

[case_c2_stack2.statetable]
columns = ["A", "B", "Q", "Q+"]
rows = [
  [0, 0, 0, 0],
  [0, 0, 1, 0],
  [0, 1, 0, 0],
  [0, 1, 1, 1],
  [1, 0, 0, 0],
  [1, 0, 1, 1],
  [1, 1, 0, 1],
  [1, 1, 1, 1],
]

[case_c2_narrow_keeper]
function = "Q = A&(B|Q)"
drive = 1
ports = { A = "input", B = "input", Q = "output", VDD = "inout", VSS = "inout" }

[case_c2_narrow_keeper.statetable]
columns = ["A", "B", "Q", "Q+"]
rows = [
  [0, 0, 0, 0],
  [0, 0, 1, 0],
  [0, 1, 0, 0],
  [0, 1, 1, 0],
  [1, 0, 0, 0],
  [1, 0, 1, 1],
  [1, 1, 0, 1],
  [1, 1, 1, 1],
]

[case_c2_reset]
function = "Q = RESET_B&C(A,B)"
drive = 1
ports = { A = "input", B = "input", RESET_B = "input", Q = "output", VDD = "inout", VSS = "inout" }

[case_c2_reset.statetable]
columns = ["A", "B", "RESET_B", "Q", "Q+"]
rows = [
  [0, 0, 0, 0, 0],
  [0, 0, 0, 1, 0],
  [0, 0, 1, 0, 0],
  [0, 0, 1, 1, 0],
  [0, 1, 0, 0, 0],
  [0, 1, 0, 1, 0],
  [0, 1, 1, 0, 0],
  [0, 1, 1, 1, 1],
  [1, 0, 0, 0, 0],
  [1, 0, 0, 1, 0],
  [1, 0, 1, 0, 0],
  [1, 0, 1, 1, 1],
  [1, 1, 0, 0, 0],
  [1, 1, 0, 1, 0],
  [1, 1, 1, 0, 1],
  [1, 1, 1, 1, 1],
]

[case_th23_hyst]
function = "Q = A&B|A&C|B&C|Q&(A|B|C)"
drive = 1
ports = { A = "input", B = "input", C = "input", Q = "output", VDD = "inout", VSS = "inout" }

[case_th23_hyst.statetable]
columns = ["A", "B", "C", "Q", "Q+"]
rows = [
  [0, 0, 0, 0, 0],
  [0, 0, 0, 1, 0],
  [0, 0, 1, 0, 0],
  [0, 0, 1, 1, 1],
  [0, 1, 0, 0, 0],
  [0, 1, 0, 1, 1],
  [0, 1, 1, 0, 1],
  [0, 1, 1, 1, 1],
  [1, 0, 0, 0, 0],
  [1, 0, 0, 1, 1],
  [1, 0, 1, 0, 1],
  [1, 0, 1, 1, 1],
  [1, 1, 0, 0, 1],
  [1, 1, 0, 1, 1],
  [1, 1, 1, 0, 1],
  [1, 1, 1, 1, 1],
]

# Dual-rail N-blocks: each output's precharge node falls when its rail evaluates, and DONE (where there is
# one) rises once either has fallen. Each has an evaluate table in place of a statetable.

[case_dcvsl_or2]
function = "Y_T = A_T|B_T, Y_F = A_F&B_F"
drive = 1
ports = { A_T = "input", A_F = "input", B_T = "input", B_F = "input", CTRL = "input", Y_T = "output", Y_F = "output", DONE = "output", VDD = "inout", VSS = "inout" }

[case_dcvsl_and2]
function = "Y_T = A_T&B_T, Y_F = A_F|B_F"
drive = 1
ports = { A_T = "input", A_F = "input", B_T = "input", B_F = "input", CTRL = "input", Y_T = "output", Y_F = "output", DONE = "output", VDD = "inout", VSS = "inout" }

[case_dcvsl_xor2]
function = "Y_T = A_T&B_F|A_F&B_T, Y_F = A_T&B_T|A_F&B_F"
drive = 1
ports = { A_T = "input", A_F = "input", B_T = "input", B_F = "input", CTRL = "input", Y_T = "output", Y_F = "output", DONE = "output", VDD = "inout", VSS = "inout" }

[case_dcvsl_fa]
function = "S_T = !(A^B^C), CO_T = !(A&B|C&(A|B)), on the precharge nodes"
drive = 1
ports = { A_T = "input", A_F = "input", B_T = "input", B_F = "input", C_T = "input", C_F = "input", CTRL = "input", S_T = "output", S_F = "output", CO_T = "output", CO_F = "output", VDD = "inout", VSS = "inout" }

[case_dcvsl_or2.evaluate]
# each code's outputs after CTRL rises on it; inputs as bits, the rails follow
inputs = ["A", "B"]
outputs = ["Y_T", "Y_F", "DONE"]
# each output's level at the end of a precharge: the inverted outputs and DONE low
precharge = [0, 0, 0]
rows = [
  [0, 0, 0, 1, 1],
  [0, 1, 1, 0, 1],
  [1, 0, 1, 0, 1],
  [1, 1, 1, 0, 1],
]

[case_dcvsl_and2.evaluate]
# each code's outputs after CTRL rises on it; inputs as bits, the rails follow
inputs = ["A", "B"]
outputs = ["Y_T", "Y_F", "DONE"]
# each output's level at the end of a precharge: the inverted outputs and DONE low
precharge = [0, 0, 0]
rows = [
  [0, 0, 0, 1, 1],
  [0, 1, 0, 1, 1],
  [1, 0, 0, 1, 1],
  [1, 1, 1, 0, 1],
]

[case_dcvsl_xor2.evaluate]
# each code's outputs after CTRL rises on it; inputs as bits, the rails follow
inputs = ["A", "B"]
outputs = ["Y_T", "Y_F", "DONE"]
# each output's level at the end of a precharge: the inverted outputs and DONE low
precharge = [0, 0, 0]
rows = [
  [0, 0, 0, 1, 1],
  [0, 1, 1, 0, 1],
  [1, 0, 1, 0, 1],
  [1, 1, 0, 1, 1],
]

[case_dcvsl_fa.evaluate]
# each code's precharge nodes after CTRL rises on it: the rail that evaluates falls
inputs = ["A", "B", "C"]
outputs = ["S_T", "S_F", "CO_T", "CO_F"]
# each output's level at the end of a precharge: the precharge nodes high
precharge = [1, 1, 1, 1]
rows = [
  [0, 0, 0, 1, 0, 1, 0],
  [0, 0, 1, 0, 1, 1, 0],
  [0, 1, 0, 0, 1, 1, 0],
  [0, 1, 1, 1, 0, 0, 1],
  [1, 0, 0, 0, 1, 1, 0],
  [1, 0, 1, 1, 0, 0, 1],
  [1, 1, 0, 1, 0, 0, 1],
  [1, 1, 1, 0, 1, 0, 1],
]
