# Recorded handshake runs

Every file here but record.py is written by record.py from fb_look stream runs of the handshake study's
own decks, and read by tests/test_handshake.py. Rerun `PDK=ihp-sg13g2 python3 tests/cases/handshake/record.py`
after a change to the decks, the sink or the kit.

| file | what it holds |
|---|---|
| fb_look_stream_typ.txt.xz | the whole waveform table of the typ_1p20V_25C run, every recorded node, voltages to 1 mV |
| fb_look_seed7_stage3.txt | stage 3's nodes from 3.6 to 4.8 ns of the slow_1p08V_125C run with mismatch seed 7 |
| fb_look_sf125_stage4.txt | stage 4's nodes from 2.6 to 3.6 ns of the sf_1p20V_125C run |
| record.json | each run's corner, seed, ngspice's supply charge and the corner's \|Vtp\| and switching point |
