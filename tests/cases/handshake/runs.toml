# The ngspice runs of tests/test_handshake.py, made from the study's own decks at the start of each test
# session that selects a test needing one (tests/conftest.py), in build/tests/handshake.
# stop_ns = 0 runs the whole stream run; a shorter run keeps only the events its tests read.

[fb_look_stream_typ]
candidate = "fb_look"
corner = "typ_1p20V_25C"
seed = 0
stop_ns = 0.0

[fb_look_seed7]
candidate = "fb_look"
corner = "slow_1p08V_125C"
seed = 7
stop_ns = 5.0

[fb_look_sf125]
candidate = "fb_look"
corner = "sf_1p20V_125C"
seed = 0
stop_ns = 4.0
