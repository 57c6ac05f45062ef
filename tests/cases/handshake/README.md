# Handshake test runs

tests/test_handshake.py checks the handshake runner on three FIFO runs that the test session makes from
the study's own decks (benches/prelayout/handshake). runs.toml lists them. No waveform is kept in the
repository.

| run | corner | seed | length | what its tests read |
|---|---|---|---|---|
| fb_look_stream_typ | typ_1p20V_25C | | the whole stream run, 20 ns | every check, with a fault written into a copy for each |
| fb_look_seed7 | slow_1p08V_125C | 7 | 5 ns | stage 3's latch hanging near vdd/2 (H8) |
| fb_look_sf125 | sf_1p20V_125C | | 4 ns | stage 4's lost capture (H8) |

tests/conftest.py starts the three runs when the session collects a test that needs one, each in a thread
of its own with one ngspice thread, in build/tests/handshake. Those tests run last, so the rest of the
suite runs beside the simulations. Each run also makes the two DC runs of its corner (|Vtp| and the
switching point). The session prints each run's time at its end.

On an idle machine of 8 cores the runs took 119 s (tt), 33 s (seed 7) and 27 s (sf), and
`python3 -m pytest tests/test_handshake.py` took 134 s of wall time and 202 s of CPU time. The tt run sets
the wall time. In `.ci/run` on a clean clone pinned to two cores, `make unit` took 177 s, with the runs
at 161, 77 and 67 s.
