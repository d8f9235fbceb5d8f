A made-up run folder for tests/test_datasheet.py (scripts/datasheet.py): the files a signoff run leaves, cut to a few
figures with known values, typed in for the tests (no simulation made them). spec/lane/ss's log lacks the sampling
margins and the energy, spec/model has tt alone, and no folder holds waveforms, so those print "-" and are listed as
missing. pending is a signoff/pending of two rows.
spec/flow/tt's log holds bench flow's figures (made up too: 12.8 and 16 mW, so 0.1 and 0.125 pJ a bit of the 16-bit
bus at 8 Gb/s).
