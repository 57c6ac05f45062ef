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
