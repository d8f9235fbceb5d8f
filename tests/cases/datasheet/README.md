A made-up run folder for tests/test_datasheet.py (scripts/datasheet.py): the files a signoff run leaves, cut to a few
figures with known values, typed in for the tests (no simulation made them). spec/lane/ss's log lacks the sampling
margins and the energy, spec/model has tt alone, and no folder holds waveforms, so those print "-" and are listed as
missing. pending is a signoff/pending of two rows.
