# async_top constraints
current_design async_top

# No clock. The one bound is the forward path of an empty chain, the sender join and eight stages of about
# 140 ps each at typ: it gives the flow a constraint to place and buffer by, not the chain's cycle time.
set_max_delay 2.0 -from [all_inputs] -to [all_outputs]

# Neighbours: a kit buffer drives each input, and each output sees about one kit gate's input
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
